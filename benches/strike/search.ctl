*ng_script
* The first line makes ngspice run this file as commands on the loaded circuit;
* without it the file is read as a netlist of its own and replaces the circuit.
* Critical charge of every storage node and stored value, bisected in 12 halvings of
* 0 to 500 fC. The caller sets prefix, tag, instance, output, nodes, nets and inverted,
* and reads least. A caller that needs the least charge alone sets least_only, and one
* whose cases flip below the limit over 2^k sets search_lead to k. search_first_stored
* (0 or 1) picks the stored value searched first, which under least_only should be the
* one that holds the least case, because every case that beats the least so far is
* bisected in full. When the caller also sets grid (charges in fC, none above the limit) and
* grid_settle, each case is first struck at the limit and, if it flips there, at every
* charge of the grid, each run ending grid_settle after its strike, and the flips on them
* are printed as grid_flips.
* The limit, the halvings and the grid are printed with the charges, because the
* datasheet quotes them from the run rather than from a copy of its own.

let search_limit = 500f
let search_halvings = 12
let least = search_limit
let grid_flips = 0
let search_settle = stop_at - strike_at
let search_step = search_limit/2^search_halvings
let cases_searched = 0
set search_stored = ( 0 1 )
if $?search_first_stored
  if $search_first_stored eq 1
    set search_stored = ( 1 0 )
  end
end
foreach stored $search_stored
  foreach node $nodes
    * LEAST ONLY
    * A case's bisection ends below the least so far only if the case flips one step below
    * it, so with least_only set every case after the first is struck there once and
    * bisected only if it flips, and no case prints a charge of its own.
    let wanted = 1
    if $?least_only
      if cases_searched gt 0
        let strike_charge = least - search_step
        set struck = $node
        source $scripts/run.ctl
        let wanted = $case_flipped
      end
    end
    if wanted
      let cases_searched = cases_searched + 1

      * GRID
      * The bisection of a case that never flips strikes only 250 to 499.88 fC. With a grid,
      * the case is struck at the search limit first, and one that holds there is taken to
      * hold below it too and ends at the limit without a grid or a bisection.
      let searched = 1
      if $?grid
        alterparam settle = $grid_settle
        let strike_charge = search_limit
        set struck = $node
        source $scripts/run.ctl
        let searched = $case_flipped
        let grid_flips = grid_flips + $case_flipped
        if searched
          foreach point_fc $grid
            let strike_charge = $point_fc*1f
            if strike_charge lt search_limit
              set struck = $node
              source $scripts/run.ctl
              let grid_flips = grid_flips + $case_flipped
            end
          end
        end
        alterparam settle = $&search_settle
      end

      * BISECTION
      * With search_lead set, a case is first struck at the limit over 2^search_lead. One
      * that flips there would have flipped at every midpoint above it, so its bisection
      * goes on below that charge with as many halvings fewer and ends where it would have.
      let low = 0
      let high = search_limit
      let halvings_done = 0
      if searched
        if $?search_lead
          let strike_charge = search_limit/2^$search_lead
          set struck = $node
          source $scripts/run.ctl
          if $case_flipped
            let high = strike_charge
            let halvings_done = $search_lead
          end
        end
        * ngspice takes a repeat count when it enters the loop around it, so the halvings
        * that the lead strike stands for are skipped inside the loop.
        let halving = 0
        repeat $&search_halvings
          if halving ge halvings_done
            let strike_charge = (low + high)/2
            set struck = $node
            source $scripts/run.ctl
            if $case_flipped
              let high = strike_charge
            else
              let low = strike_charge
            end
          end
          let halving = halving + 1
        end
      end

      * CASE
      * high is the least charge seen to flip, or the search limit when nothing flipped
      let word = $node + 1
      set net = $nets[$&word]
      let qcrit = high/1f
      let flipped = high lt search_limit
      if $?least_only eq 0
        echo "{$prefix}qcrit_{$net}_stored{$stored}_fc = $&qcrit"
        echo "{$prefix}flipped_{$net}_stored{$stored} = $&flipped"
      end
      if high lt least
        let least = high
      end
    end
  end
end

* LEAST
let qcrit = least/1f
let flipped = least lt search_limit
echo "{$prefix}qcrit_fc = $&qcrit"
echo "{$prefix}flipped = $&flipped"

* SEARCH
let search_limit_fc = search_limit/1f
echo "{$prefix}search_limit_fc = $&search_limit_fc"
echo "{$prefix}search_halvings = $&search_halvings"
if $?grid
  echo "{$prefix}grid_flips = $&grid_flips"
  echo "{$prefix}grid_points = $#grid"
  let grid_index = 0
  foreach point_fc $grid
    let grid_index = grid_index + 1
    let grid_charge_fc = $point_fc
    echo "{$prefix}grid_point_{$&grid_index}_fc = $&grid_charge_fc"
  end
end
