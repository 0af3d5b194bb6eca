*ng_script
* The first line makes ngspice run this file as commands on the loaded circuit;
* without it the file is read as a netlist of its own and replaces the circuit.
* Every entry of nodes struck alone at test_charge with each stored value. The caller sets
* tag, instance, output, nodes, nets, inverted and test_charge (in C).

let flips_at_test = 0
let q_glitch = 0
foreach node $nodes
  let node_glitch = 0
  foreach stored 0 1
    set struck = $node
    let strike_charge = test_charge
    source $scripts/run.ctl
    let flips_at_test = flips_at_test + $case_flipped
    if $case_glitch gt node_glitch
      let node_glitch = $case_glitch
    end
  end

  * WORST PER NODE
  let word = $node + 1
  set net = $nets[$&word]
  echo "q_glitch_{$net}_ps = $&node_glitch"
  if node_glitch gt q_glitch
    let q_glitch = node_glitch
  end
end
echo "flips_at_test = $&flips_at_test"
echo "q_glitch_ps = $&q_glitch"
