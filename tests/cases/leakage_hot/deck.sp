bench deck made up as a test input of tests/leakage_hot.test
vvpwr vpwr 0 {vdd}
rload vpwr 0 1meg
.control
op
let load_pw = -v(vpwr) * i(vvpwr) * 1e12
print load_pw
.endc
.end
