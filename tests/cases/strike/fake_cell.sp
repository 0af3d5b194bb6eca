made-up cell of voltage sources for the strike script tests, not a library cell

.param stored=0
.param charge=10f
.param tau_rise=5p
.param tau_fall=50p
.param scale=1 sense=1 stray=0
.param amplitude={scale*charge/(tau_fall-tau_rise)}
.param strike_at=100p
.param settle=600p
.param push_fake0=0 push_fake1=0
.csparam strike_at={strike_at}
.csparam stop_at={strike_at+settle}
.csparam time_step=1p

* LEVELS
* Levels are fractions of the rail. A strike flips the cell when the charge on a struck node
* passes that node's threshold for the stored value; the shifts move single levels off.
.param thr0_0=1 thr1_0=1 thr0_1=1 thr1_1=1
.param q_shift_start=0 n0_shift_start=0 n1_shift_start=0
.param q_shift_end=0 n0_shift_end=0 n1_shift_end=0
.param thr0={stored > 0.5 ? thr0_1 : thr0_0}
.param thr1={stored > 0.5 ? thr1_1 : thr1_0}
.param flip={(abs(push_fake0)*charge > thr0) + (abs(push_fake1)*charge > thr1) > 0.5 ? 1 : 0}
.param after={flip > 0.5 ? 1 - stored : stored}

vpwr VPWR 0 1.8
xfake Q VPWR fake

.subckt fake Q VPWR
* Each node sits behind 1 kOhm, so a strike source moves it by its current.
vq Q 0 pwl(0 {1.8*(stored + q_shift_start)} {strike_at + 100p} {1.8*(stored + q_shift_start)} {strike_at + 150p} {1.8*(after + q_shift_end)})
v0 a0 0 pwl(0 {1.8*(stored + n0_shift_start)} {strike_at + 100p} {1.8*(stored + n0_shift_start)} {strike_at + 150p} {1.8*(after + n0_shift_end)})
v1 a1 0 pwl(0 {1.8*(1 - stored + n1_shift_start)} {strike_at + 100p} {1.8*(1 - stored + n1_shift_start)} {strike_at + 150p} {1.8*(1 - after + n1_shift_end)})
r0 a0 n0 1k
r1 a1 n1 1k
.ends

ifake0 xfake.n0 0 exp(0 {-sense*push_fake0*amplitude} {strike_at} {tau_rise} {strike_at} {tau_fall})
ifake1 xfake.n1 0 exp(0 {-sense*(push_fake1 + stray)*amplitude} {strike_at} {tau_rise} {strike_at} {tau_fall})

.control
set num_threads=1
set scripts = SCRIPTS
let undecided = 0
let wrong_sense = 0
let charge_error = 0
set prefix = ""
set tag = fake
set instance = xfake
set output = q
set nodes = ( 0 1 )
CASE
echo "undecided = $&undecided"
echo "wrong_sense = $&wrong_sense"
echo "charge_error_pct = $&charge_error"
.endc

.end
