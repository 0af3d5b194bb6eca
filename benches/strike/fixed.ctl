*ng_script
* The first line makes ngspice run this file as commands on the loaded circuit;
* without it the file is read as a netlist of its own and replaces the circuit.
* Fixed strikes, one run each. The caller sets tag, instance, output, nodes, nets, probes,
* inverted and checked as for nets.ctl, and the lists fixed_names, fixed_entries,
* fixed_stored, fixed_levels, fixed_pushes, fixed_charges (fC) and fixed_delays (ps after
* the 50 % point of GATE's fall, which the rig puts at gate_half). Each run prints
* fixed_NAME_NET_flipped, and fixed_flips counts the upsets. It runs after nets.ctl, whose
* undecided tally it shares.

let fixed_flips = 0
let fixed_runs = 0
alterparam tau_fall = 200p
alterparam settle = 5n
let row = 0
set fixed_held_stored = -1
set fixed_held_level = -1
foreach fixed_name $fixed_names
  let row = row + 1
  set entry = $fixed_entries[$&row]
  set stored = $fixed_stored[$&row]
  set push_given = $fixed_pushes[$&row]
  set fixed_level = $fixed_levels[$&row]
  alterparam level = $fixed_level
  set fixed_delay = $fixed_delays[$&row]
  let strike_time = gate_half + $fixed_delay*1p
  * A row with the stored value and level of the row before it keeps that row's held state.
  if ($stored ne $fixed_held_stored) | ($fixed_level ne $fixed_held_level)
    source $scripts/held.ctl
    set fixed_held_stored = $stored
    set fixed_held_level = $fixed_level
  end
  unset held_ready
  alterparam write = 1
  alterparam strike_at = $&strike_time
  set fixed_charge = $fixed_charges[$&row]
  let strike_charge = $fixed_charge*1f
  set struck = $entry
  source $scripts/run.ctl
  source $scripts/nets_verdict.ctl
  let slot = $entry + 1
  set net_label = $nets[$&slot]
  echo "fixed_{$fixed_name}_{$net_label}_flipped = $&upset"
  let fixed_flips = fixed_flips + upset
  let fixed_runs = fixed_runs + 1
end
unset push_given
echo "fixed_flips = $&fixed_flips"
echo "fixed_runs = $&fixed_runs"
