*ng_script
* The first line makes ngspice run this file as commands on the loaded circuit;
* without it the file is read as a netlist of its own and replaces the circuit.
* Critical charge of every net in nodes while the latch holds, for each stored value and
* each level of D and each pulse fall time. The caller sets tag, instance, output, nodes,
* nets, probes (the node each entry strikes), inverted, checked, falls (in ps), grid (in fC,
* the last point the search limit), grid_settle and nets_halvings, and the deck has the
* parameters stored, level, tau_fall and write and the clamps that held.ctl sets.
* A net at 1 is pushed down. A net at 0 is pushed up and also below ground, where an
* access device it feeds would open. A strike pushes an n+ diffusion down and a p+
* diffusion up, so when the caller sets can_rise and can_sink (1 or 0 for each entry), a
* net is pushed up only if it has a p+ diffusion and down only if it has an n+ one.
* Each case is struck at the search limit first. A case that holds there has the limit as
* its charge. One that upsets is struck on the grid from the bottom until it first upsets,
* then bisected between that point and the one below it. A run that follows a good write
* and ends undecided counts as an upset, because near its critical charge the cell can take
* longer to decide than any settle time, and it is counted in nets_undecided instead of
* undecided. Each stored value and level of D is written once by held.ctl, and its strikes
* start from the state that write leaves.

* LISTS
* An entry past the end of a list would reuse the last entry's values, so the run is voided.
foreach each $nodes
  let reach = $each + 1
  if (reach gt $#nets) | (reach gt $#probes) | (reach gt $#inverted)
    echo "Error: nets.ctl: entry $each is past the end of nets, probes or inverted"
  end
  if $?can_rise
    if (reach gt $#can_rise) | (reach gt $#can_sink)
      echo "Error: nets.ctl: entry $each is past the end of can_rise or can_sink"
    end
  end
end

let nets_least = 0
let nets_cases = 0
let nets_flipped_cases = 0
let nets_undecided = 0
let nets_write_misses = 0
let nets_named = 0
let nets_search_settle = stop_at - strike_at
set nets_least_case = none
foreach grid_fc $grid
  let nets_limit = $grid_fc*1f
end
let nets_least = nets_limit

foreach fall_ps $falls
alterparam tau_fall = {$fall_ps}p
foreach stored 0 1
  foreach level 0 1
    * WRITE
    * One write for each stored value and level of D, and every strike starts from the state
    * it leaves, so the levels of the nets come from it too.
    alterparam level = $level
    source $scripts/held.ctl
    set highs = ( $held_highs )
    if $held_misses gt 0
      echo "nets: the write of $stored with D at $level leaves $held_misses nets off their level"
      let nets_write_misses = nets_write_misses + $held_misses
      let undecided = undecided + $held_misses
    end

    foreach each $nodes
      * run.ctl loops over each too, so the entry is kept under a name of its own
      set entry = $each
      let slot = $entry + 1
      set net_label = $nets[$&slot]
      set rises = 1
      set sinks = 1
      if $?can_rise
        set rises = $can_rise[$&slot]
        set sinks = $can_sink[$&slot]
      end
      set pushes = ( )
      if $highs[$&slot] eq 0
        if $rises
          set pushes = ( 1 )
        end
      end
      if $sinks
        set pushes = ( $pushes -1 )
      end
      foreach push $pushes
        set push_given = $push
        set struck = $entry
        set direction = up
        if $push lt 0
          set direction = down
        end

        * GRID
        * The top of the grid first. A case that holds there is taken to hold below it too,
        * and one that upsets is struck on the grid from the bottom until it first upsets.
        alterparam settle = $grid_settle
        let settle_now = $grid_settle
        let low = 0
        let high = nets_limit
        let strike_charge = nets_limit
        source $scripts/run.ctl
        source $scripts/nets_verdict.ctl
        let case_flips = upset
        if case_flips
          foreach grid_fc $grid
            let strike_charge = $grid_fc*1f
            if strike_charge ge nets_limit
              break
            end
            source $scripts/run.ctl
            source $scripts/nets_verdict.ctl
            if upset
              let high = strike_charge
              break
            end
            let low = strike_charge
          end
        end
        alterparam settle = $&nets_search_settle
        let settle_now = nets_search_settle

        * BISECTION
        if case_flips
          repeat $nets_halvings
            let strike_charge = (low + high)/2
            source $scripts/run.ctl
            source $scripts/nets_verdict.ctl
            if upset
              let high = strike_charge
            else
              let low = strike_charge
            end
          end
        end

        * CASE
        let qcrit = high/1f
        echo "{$prefix}qcrit_{$net_label}_stored{$stored}_d{$level}_{$direction}_fall{$fall_ps}_fc = $&qcrit"
        let nets_cases = nets_cases + 1
        let nets_flipped_cases = nets_flipped_cases + case_flips
        if case_flips & ((high lt nets_least) | (nets_named eq 0))
          let nets_named = 1
          let nets_least = high
          set nets_least_case = "$net_label stored $stored D $level $direction fall $fall_ps ps"
          set nets_least_net = $net_label
        end
      end
    end
  end
end
end
unset push_given
unset held_ready

* LEAST
let qcrit = nets_least/1f
let limit_fc = nets_limit/1f
echo "{$prefix}nets_qcrit_fc = $&qcrit"
echo "{$prefix}nets_cases = $&nets_cases"
echo "{$prefix}nets_flipped_cases = $&nets_flipped_cases"
echo "{$prefix}nets_search_limit_fc = $&limit_fc"
echo "{$prefix}nets_halvings = $nets_halvings"
echo "{$prefix}nets_undecided = $&nets_undecided"
echo "{$prefix}nets_write_misses = $&nets_write_misses"
echo "least critical charge: $nets_least_case"
if nets_named
  echo "{$prefix}least_on_{$nets_least_net} = 1"
end
