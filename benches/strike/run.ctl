*ng_script
* The first line makes ngspice run this file as commands on the loaded circuit;
* without it the file is read as a netlist of its own and replaces the circuit.
* One strike. The caller sets tag, instance, output, nodes, stored, struck and
* strike_charge (in C), and reads case_flipped and case_result afterwards.

* PUSHES
alterparam stored = $stored
alterparam charge = $&strike_charge
foreach each $nodes
  alterparam push_$tag$each = 0
end
foreach each $struck
  let push = 1 - 2*abs($each % 2 - $stored)
  alterparam push_$tag$each = $&push
end

* RUN
reset
* reset discards the save list, so it is given again before every run
save all
foreach each $nodes
  save @i$tag{$each}[current]
end
tran $&time_step $&stop_at

* SAMPLES
* before is the last point ahead of the strike, probe the first point at least 5 ps into it
let last = length(time) - 1
let index = vector(length(time))
let before = vecmax((time lt strike_at) * index)
let probe = vecmax((time lt strike_at + 5p) * index) + 1
let rail = v(vpwr)[last]
let tolerance = 0.1*rail

* VERDICT
* Q = !n1 sits at the stored level, n0 = n2 = stored and n1 = n3 = its complement.
let unwritten = abs(v($output)[before] - $stored*rail) gt tolerance
let unheld = abs(v($output)[last] - $stored*rail) gt tolerance
foreach each $nodes
  let level = abs($each % 2 - $stored)
  let unwritten = unwritten + (abs(v({$instance}.n$each)[before] - level*rail) gt tolerance)
  let unheld = unheld + (abs(v({$instance}.n$each)[last] - level*rail) gt tolerance)
end
let flip_error = abs(v($output)[last] - (1 - $stored)*rail)
set case_flipped = 0
set case_open = 1
set case_result = undecided
if unwritten gt 0
  set case_result = unwritten
else
  if flip_error le tolerance
    set case_flipped = 1
    set case_open = 0
    set case_result = flipped
  else
    if unheld eq 0
      set case_open = 0
      set case_result = held
    end
  end
end

* FIRST MOVES
let wrong = 0
foreach each $struck
  let push = 1 - 2*abs($each % 2 - $stored)
  let move = v({$instance}.n$each)[probe] - v({$instance}.n$each)[before]
  let wrong = wrong + (move*push le 0)
end

* INJECTED CHARGE
* Every source of the cell is integrated, so a pulse on a node that is not struck counts as a miss.
let hit = vector($#nodes) * 0
foreach each $struck
  let hit[$each] = 1
end
let miss = vector($#nodes) * 0
foreach each $nodes
  let flow = integ(@i$tag{$each}[current])
  let miss[$each] = 100*abs(abs(flow[last]) - hit[$each]*strike_charge)/strike_charge
end
let charge_miss = vecmax(miss)

let charge_fc = strike_charge/1f
echo "strike $instance nodes $struck stored $stored at $&charge_fc fC: $case_result"
set case_wrong = "$&wrong"
set case_charge_miss = "$&charge_miss"

* TALLY
destroy all
let undecided = undecided + $case_open
let wrong_sense = wrong_sense + $case_wrong
if $case_charge_miss gt charge_error
  let charge_error = $case_charge_miss
end
