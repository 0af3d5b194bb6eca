*ng_script
* The first line makes ngspice run this file as commands on the loaded circuit;
* without it the file is read as a netlist of its own and replaces the circuit.
* One strike. The caller sets tag, instance, output, nodes, nets, inverted, stored, struck
* and strike_charge (in C), and reads case_flipped, case_open (undecided or unwritten),
* case_written, case_result and case_glitch (in ps).
* Entry k of nodes is the net named by word k+1 of nets, which sits at the stored value
* when word k+1 of inverted is 0 and at its complement when it is 1. The write is checked
* just before the strike, or write_lead (in s) before it when the caller sets that.
* A caller that strikes nets other than storage nodes sets push_given (1 up, -1 down) for every
* struck entry, probes (each entry's node by its full name) and checked, the entries of nodes
* that are storage nodes.

* PUSHES
* After held.ctl has reset the circuit into its held state (held_ready), only the strike
* sources change from run to run, so they are set with alter, from the scale and time
* constants held.ctl read off each source, and the circuit is kept, because a reset reads
* the whole model library again and costs as much as a short run. The caller then keeps
* strike_now and settle_now, the strike time and the settle.
if $?held_ready
  let run_at = strike_now
  let run_stop = strike_now + settle_now
  foreach each $nodes
    let rise_now = source_rise[$each]
    let fall_now = source_fall[$each]
    alter @i$tag{$each}[exp] = [ 0 0 $&run_at $&rise_now $&run_at $&fall_now ]
  end
else
  alterparam stored = $stored
  alterparam charge = $&strike_charge
  foreach each $nodes
    alterparam push_$tag$each = 0
  end
end
foreach each $struck
  let word = $each + 1
  let push = 1 - 2*abs($inverted[$&word] - $stored)
  if $?push_given
    let push = $push_given
  end
  if $?held_ready
    let level_now = push*source_unit[$each]*strike_charge
    let rise_now = source_rise[$each]
    let fall_now = source_fall[$each]
    alter @i$tag{$each}[exp] = [ 0 $&level_now $&run_at $&rise_now $&run_at $&fall_now ]
  else
    alterparam push_$tag$each = $&push
  end
end
if $?held_ready eq 0
  reset
  let run_at = strike_at
  let run_stop = stop_at
end

* RUN
* reset discards the save list, so it is given again before every run
save all
foreach each $nodes
  save @i$tag{$each}[current]
end
tran $&time_step $&run_stop

* SAMPLES
* before is the last point ahead of the strike
let last = length(time) - 1
let index = vector(length(time))
let before = vecmax((time lt run_at) * index)
let written = before
if $?write_lead
  let written = vecmax((time lt run_at - $write_lead) * index)
end
let rail = v(vpwr)[last]
let tolerance = 0.1*rail

* VERDICT
* Q sits at the stored level.
let unwritten = abs(v($output)[written] - $stored*rail) gt tolerance
let unheld = abs(v($output)[last] - $stored*rail) gt tolerance
set verdict = ( $nodes )
if $?checked
  set verdict = ( $checked )
end
foreach each $verdict
  let word = $each + 1
  set net = $nets[$&word]
  let level = abs($inverted[$&word] - $stored)
  let unwritten = unwritten + (abs(v({$instance}.{$net})[written] - level*rail) gt tolerance)
  let unheld = unheld + (abs(v({$instance}.{$net})[last] - level*rail) gt tolerance)
end
let flip_error = abs(v($output)[last] - (1 - $stored)*rail)
set case_flipped = 0
set case_open = 1
set case_written = 1
set case_result = undecided
if unwritten gt 0
  set case_written = 0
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

* Q GLITCH
* Time that Q spends past mid-rail on the wrong side from the strike on, with each crossing
* placed by linear interpolation within its step. A Q that never comes back counts to the
* end of the run.
let beyond = (1 - 2*$stored)*(v($output) - rail/2)
let early = beyond[0,last-1]
let late = beyond[1,last]
let share = (early + abs(early) + late + abs(late))/(2*(abs(early) + abs(late)) + 1e-12)
let start = time[0,last-1]
let start = start + (run_at - start)*(start lt run_at)
let span = (time[1,last] - start)*(time[1,last] gt run_at)
let glitch = mean(share*span)*last/1p

* FIRST MOVES
* Over the first 50 ps of the strike a node must go further the way it is pushed than
* against it. A net held hard by its driver moves by microvolts at the smallest charges,
* where the value at one early point can lie on either side of its drift.
let early_window = (time ge run_at) * (time le run_at + 50p)
let wrong = 0
foreach each $struck
  let word = $each + 1
  set net = $nets[$&word]
  set struck_node = {$instance}.{$net}
  if $?probes
    set struck_node = $probes[$&word]
  end
  let push = 1 - 2*abs($inverted[$&word] - $stored)
  if $?push_given
    let push = $push_given
  end
  let along = push*(v($struck_node) - v($struck_node)[before])*early_window
  let wrong = wrong + (vecmax(along) le vecmax(-along))
end

* INJECTED CHARGE
* Every source of the cell is integrated, so a pulse on a node that is not struck counts as a miss.
* The tallies are indexed by entry, and sized one past the highest entry so that a single
* entry does not make them scalars.
let entries = 1
foreach each $nodes
  if $each ge entries
    let entries = $each + 1
  end
end
let hit = vector(entries + 1) * 0
foreach each $struck
  let hit[$each] = 1
end
let miss = vector(entries + 1) * 0
foreach each $nodes
  let flow = integ(@i$tag{$each}[current])
  let miss[$each] = 100*abs(abs(flow[last]) - hit[$each]*strike_charge)/strike_charge
end
let charge_miss = vecmax(miss)

let charge_fc = strike_charge/1f
let strike_ps = run_at/1p
echo "strike $instance nodes $struck stored $stored at $&charge_fc fC and $&strike_ps ps: $case_result, Q wrong for $&glitch ps, $&wrong wrong first moves"
set case_wrong = "$&wrong"
set case_charge_miss = "$&charge_miss"
set case_glitch = "$&glitch"

* TALLY
destroy all
let undecided = undecided + $case_open
let wrong_sense = wrong_sense + $case_wrong
if $case_charge_miss gt charge_error
  let charge_error = $case_charge_miss
end

* STOP
* A strike that first moves the wrong way, or a source 10 % or more off its charge, makes
* every later figure of the session meaningless, so the session ends here with its tallies
* and prints nothing else.
if ($case_wrong gt 0) | ($case_charge_miss ge 10)
  echo "stopped: the strike source is wrong, so the bench ends before its figures"
  echo "undecided = $&undecided"
  echo "wrong_sense = $&wrong_sense"
  echo "charge_error_pct = $&charge_error"
  quit
end
