*ng_script
* The first line makes ngspice run this file as commands on the loaded circuit;
* without it the file is read as a netlist of its own and replaces the circuit.
* Every entry of nodes struck at test_charge with each stored value, at strike times
* window_step apart from window_from on a grid of window_points. The deck places its
* strike at strike_delay after the 50 % point of GATE's fall. The caller sets tag,
* instance, output, nodes, nets, probes, inverted, test_charge, window_from, window_step,
* window_points and window_coarse, and the deck has what held.ctl needs.
* Each case is struck first at every window_coarse-th time of the grid and at its last
* time, and then at every time of the grid that lies less than window_coarse steps from a
* coarse time where it upset. A window of window_coarse or more times in a row is found
* whole; a shorter one can lie between two coarse times and go unseen.
* A strike time is in the window when the cell did not hold, flipped or undecided. A case
* with no such time prints a width of 0 and a latest time one step before the grid.
* Every run checks the write at the earliest strike time, because GATE's falling edge
* itself pushes the nodes off their levels for a while.

let window_widest = 0
let window_latest = window_from - window_step
let window_upsets = 0
let window_undecided = 0
let window_edge_upsets = 0
let window_runs = 0
foreach stored 0 1
  source $scripts/held.ctl
  let undecided = undecided + $held_misses
  foreach node $nodes
    let first_hit = -1
    let last_hit = -1
    * -1 for a time not struck, 0 held, 1 upset
    let verdicts = vector(window_points)*0 - 1
    let places = vector(window_points)
    let coarse_hits = vector(window_points)*0
    * pass 1 strikes the coarse times, pass 2 the times near a coarse upset
    foreach pass 1 2
      let point = 0
      repeat $&window_points
        let coarse = ((point - window_coarse*floor(point/window_coarse)) eq 0) | (point eq (window_points - 1))
        if $pass eq 1
          let wanted = coarse
        else
          let wanted = (verdicts[point] lt 0) & (vecmax(coarse_hits*(abs(places - point) lt window_coarse)) gt 0)
        end
        if wanted
          let delay = window_from + point*window_step
          alterparam strike_delay = $&delay
          if $?held_ready
            let strike_now = strike_at - strike_lag + delay
          end
          let lead = point*window_step
          set write_lead = "$&lead"
          set struck = $node
          let strike_charge = test_charge
          source $scripts/run.ctl
          let window_runs = window_runs + 1

          * An undecided run after a good write is a strike the cell did not hold near the
          * edge of the window, so it widens the window instead of voiding the run.
          let undecided_here = $case_written*$case_open
          let undecided = undecided - undecided_here
          let window_undecided = window_undecided + undecided_here
          let upset = $case_flipped + undecided_here
          let verdicts[point] = upset
          if upset & coarse
            let coarse_hits[point] = 1
          end
        end
        let point = point + 1
      end
    end

    * UPSETS
    let point = 0
    repeat $&window_points
      if verdicts[point] gt 0
        if first_hit lt 0
          let first_hit = point
        end
        let last_hit = point
        let window_upsets = window_upsets + 1
        if point eq 0 | point eq window_points - 1
          let window_edge_upsets = window_edge_upsets + 1
        end
      end
      let point = point + 1
    end

    * CASE
    * The width spans the first to the last upset, gaps included.
    let width = 0
    let latest = window_from - window_step
    if last_hit ge 0
      let width = (last_hit - first_hit + 1)*window_step
      let latest = window_from + last_hit*window_step
    end
    let word = $node + 1
    set net = $nets[$&word]
    let width_ps = width/1p
    let latest_ps = latest/1p
    echo "window_{$net}_stored{$stored}_ps = $&width_ps"
    echo "window_latest_{$net}_stored{$stored}_ps = $&latest_ps"
    if width gt window_widest
      let window_widest = width
    end
    if latest gt window_latest
      let window_latest = latest
    end
  end
end
unset write_lead
unset held_ready

* WIDEST AND LATEST
let width_ps = window_widest/1p
let latest_ps = window_latest/1p
let from_ps = window_from/1p
let step_ps = window_step/1p
echo "window_from_ps = $&from_ps"
echo "window_step_ps = $&step_ps"
echo "window_points = $&window_points"
echo "window_coarse = $&window_coarse"
echo "window_runs = $&window_runs"
echo "window_ps = $&width_ps"
echo "window_latest_ps = $&latest_ps"
echo "window_upsets = $&window_upsets"
echo "window_undecided = $&window_undecided"
echo "window_edge_upsets = $&window_edge_upsets"
