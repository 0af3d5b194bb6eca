*ng_script
* The first line makes ngspice run this file as commands on the loaded circuit;
* without it the file is read as a netlist of its own and replaces the circuit.
* Upset or not after run.ctl: a flip, or an undecided end after a good write.

let undecided_here = $case_written*$case_open
let undecided = undecided - undecided_here
let nets_undecided = nets_undecided + undecided_here
let upset = $case_flipped + undecided_here
