*ng_script
* The first line makes ngspice run this file as commands on the loaded circuit;
* without it the file is read as a netlist of its own and replaces the circuit.
* Clamps the start of the next run at the state opposite to stored: each entry of checked
* (of nodes where checked is not set) and the output at the level the other stored value
* gives them, every other net at 0. The caller sets tag, nodes, probes, inverted and stored,
* and the deck clamps the net of entry k of probes to ic_TAGk and the output to ic_out, and
* has supply. held_checked, the entries it set at their levels, is left for held.ctl.
* Every net is clamped, because a net that floats in the held state (the C-element's stack
* nodes) otherwise takes the operating point's value, which changes with the runs before it.

set held_checked = ( $nodes )
if $?checked
  set held_checked = ( $checked )
end
let probe_index = 0
foreach probe $probes
  alterparam ic_$tag{$&probe_index} = 0
  let probe_index = probe_index + 1
end
foreach each $held_checked
  let word = $each + 1
  let level_now = (1 - abs($inverted[$&word] - $stored))*supply
  alterparam ic_$tag$each = $&level_now
end
let level_now = (1 - $stored)*supply
alterparam ic_out = $&level_now
