*ng_script
* The first line makes ngspice run this file as commands on the loaded circuit;
* without it the file is read as a netlist of its own and replaces the circuit.
* Writes stored from the opposite state in one run without a strike, checks the write, and
* clamps the runs that follow at the state it leaves at written_at, with write = 0.
* The caller sets tag, instance, output, nodes, nets, probes, inverted and stored,
* and the deck has the parameters write and stored and the vector written_at.
* held_highs holds 1 for each entry of probes above mid-rail, and held_misses counts Q and the
* entries of checked (of nodes where checked is not set) that the write left more than 10 %
* of the rail off their level.

alterparam write = 1
alterparam stored = $stored
foreach each $nodes
  alterparam push_$tag$each = 0
end
source $scripts/clamp.ctl
reset
save all
tran $&time_step $&written_at

* CHECK
let last = length(time) - 1
let rail = v(vpwr)[last]
let misses = abs(v($output)[last] - $stored*rail) gt 0.1*rail
foreach each $held_checked
  let word = $each + 1
  set net = $nets[$&word]
  let level_now = abs($inverted[$&word] - $stored)
  let misses = misses + (abs(v({$instance}.{$net})[last] - level_now*rail) gt 0.1*rail)
end
set held_misses = "$&misses"

* CLAMPS
* Entry k of held_highs is entry k of probes, whatever the order of nodes.
set held_highs = ( )
let probe_index = 0
foreach probe $probes
  let level_now = v($probe)[last]
  alterparam ic_$tag{$&probe_index} = $&level_now
  let high_now = level_now gt rail/2
  set held_highs = ( $held_highs "$&high_now" )
  let probe_index = probe_index + 1
end
let level_now = v($output)[last]
alterparam ic_out = $&level_now
destroy all
alterparam write = 0

* KEPT CIRCUIT
* With strike_by_alter set, the circuit is reset into the held state here and the runs that
* follow set their strike sources with alter (run.ctl) until held_ready is unset. Each
* source is read first with a push up at 1 fC, so those runs keep the sign, scale and time
* constants that the deck gives it.
unset held_ready
if $?strike_by_alter
  foreach each $nodes
    alterparam push_$tag$each = 1
  end
  alterparam charge = 1f
  reset
  * Entry k of nodes is entry k of probes, so a vector one longer than probes holds them all.
  let source_unit = vector($#probes + 1)*0
  let source_rise = vector($#probes + 1)*0
  let source_fall = vector($#probes + 1)*0
  foreach each $nodes
    let shape = @i$tag{$each}[exp]
    let source_unit[$each] = shape[1]/1f
    let source_rise[$each] = shape[3]
    let source_fall[$each] = shape[5]
    let rise_now = shape[3]
    let fall_now = shape[5]
    alter @i$tag{$each}[exp] = [ 0 0 $&strike_at $&rise_now $&strike_at $&fall_now ]
  end
  let strike_now = strike_at
  let settle_now = stop_at - strike_at
  set held_ready
end
