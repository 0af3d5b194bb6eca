deck that stops before its end, a test input of tests/char.test
vsupply a 0 1
rload a 0 1k
.control
echo "@char first value=1"
quit
echo "@char done"
.endc
.end
