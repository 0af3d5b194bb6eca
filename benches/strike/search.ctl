*ng_script
* The first line makes ngspice run this file as commands on the loaded circuit;
* without it the file is read as a netlist of its own and replaces the circuit.
* Critical charge of every storage node and stored value, bisected in 12 halvings of
* 0 to 500 fC. The caller sets prefix, tag, instance, output and nodes, and reads least.

let search_limit = 500f
let least = search_limit
foreach stored 0 1
  foreach node $nodes
    let low = 0
    let high = search_limit
    repeat 12
      let strike_charge = (low + high)/2
      set struck = $node
      source $scripts/run.ctl
      if $case_flipped
        let high = strike_charge
      else
        let low = strike_charge
      end
    end

    * CASE
    * high is the least charge seen to flip, or the search limit when nothing flipped
    let qcrit = high/1f
    let flipped = high lt search_limit
    echo "{$prefix}qcrit_n{$node}_stored{$stored}_fc = $&qcrit"
    echo "{$prefix}flipped_n{$node}_stored{$stored} = $&flipped"
    if high lt least
      let least = high
    end
  end
end

* LEAST
let qcrit = least/1f
let flipped = least lt search_limit
echo "{$prefix}qcrit_fc = $&qcrit"
echo "{$prefix}flipped = $&flipped"
