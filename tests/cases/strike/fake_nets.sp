made-up latch of voltage sources for the net strike tests, not a library cell

.param stored=0
.param level=0
.param charge=10f
.param tau_rise=5p
.param tau_fall=50p
.param sense_d=1 scale=1
.param amplitude={scale*charge/(tau_fall-tau_rise)}
.param strike_at=100p
.param settle=300p
.param push_fake0=0 push_fake1=0 push_fake2=0 push_fake3=0
.csparam strike_at={strike_at}
.csparam stop_at={strike_at+settle}
.csparam time_step=1p
* fixed.ctl places its strikes after gate_half, the 50 % point of a GATE fall that the
* made-up latch has no pin for.
.csparam gate_half=40p

* START
* held.ctl writes with write = 1 up to written_at and clamps every run after it at the
* state it took there. The made-up latch is the same either way, and each net sits behind
* 1 kOhm with no capacitance, so a clamp holds only the point at t = 0.
.param write=1
.param ic_fake0=0 ic_fake1=0 ic_fake2=0 ic_fake3=0 ic_out=0
.ic v(xfake.s0)={ic_fake0} v(xfake.s1)={ic_fake1} v(xfake.dn)={ic_fake2} v(d)={ic_fake3} v(q)={ic_out}
.csparam written_at=50p
.csparam supply=1.8

* THRESHOLDS
* A strike flips the latch when its charge passes the struck net's threshold for the way
* it is pushed. A threshold of 1 (a whole coulomb) never flips, and a test can give one as an
* expression of stored, level and tau_fall.
.param thr_s0_up=1 thr_s0_down=1 thr_s1_up=1 thr_s1_down=1
.param thr_dn_up=1 thr_dn_down=1 thr_d_up=1 thr_d_down=1
.param hit0={(push_fake0 > 0.5)*(charge > thr_s0_up) + (push_fake0 < -0.5)*(charge > thr_s0_down)}
.param hit1={(push_fake1 > 0.5)*(charge > thr_s1_up) + (push_fake1 < -0.5)*(charge > thr_s1_down)}
.param hit2={(push_fake2 > 0.5)*(charge > thr_dn_up) + (push_fake2 < -0.5)*(charge > thr_dn_down)}
.param hit3={(push_fake3 > 0.5)*(charge > thr_d_up) + (push_fake3 < -0.5)*(charge > thr_d_down)}
.param flip={hit0 + hit1 + hit2 + hit3 > 0.5 ? 1 : 0}
.param after={flip > 0.5 ? 1 - stored : stored}
* A flip starts flip_delay after the strike and takes 50 ps. dn_shift_end moves dn off its
* level (a fraction of the rail) over the same 50 ps, and q_shift moves Q off its level
* from the start.
.param flip_delay=100p
.param dn_shift_end=0
.param q_shift=0

* D sits at level behind 1 kOhm, outside the cell.
vpwr VPWR 0 1.8
vd dsource 0 {1.8*level}
rd dsource D 1k
xfake Q VPWR fake

.subckt fake Q VPWR
* Each net and Q sit behind 1 kOhm, so a strike source moves a net by its current.
vq aq 0 pwl(0 {1.8*(stored + q_shift)} {strike_at + flip_delay} {1.8*(stored + q_shift)} {strike_at + flip_delay + 50p} {1.8*(after + q_shift)})
v0 a0 0 pwl(0 {1.8*stored} {strike_at + flip_delay} {1.8*stored} {strike_at + flip_delay + 50p} {1.8*after})
v1 a1 0 pwl(0 {1.8*(1 - stored)} {strike_at + flip_delay} {1.8*(1 - stored)} {strike_at + flip_delay + 50p} {1.8*(1 - after)})
vdn adn 0 pwl(0 {1.8*level} {strike_at + flip_delay} {1.8*level} {strike_at + flip_delay + 50p} {1.8*(level + dn_shift_end)})
rq aq Q 1k
r0 a0 s0 1k
r1 a1 s1 1k
rdn adn dn 1k
.ends

ifake0 xfake.s0 0 exp(0 {-push_fake0*amplitude} {strike_at} {tau_rise} {strike_at} {tau_fall})
ifake1 xfake.s1 0 exp(0 {-push_fake1*amplitude} {strike_at} {tau_rise} {strike_at} {tau_fall})
ifake2 xfake.dn 0 exp(0 {-push_fake2*amplitude} {strike_at} {tau_rise} {strike_at} {tau_fall})
ifake3 D 0 exp(0 {-sense_d*push_fake3*amplitude} {strike_at} {tau_rise} {strike_at} {tau_fall})

.control
set num_threads=1
setcs scripts = "SCRIPTS"
let undecided = 0
let wrong_sense = 0
let charge_error = 0
set prefix = ""
set tag = fake
set instance = xfake
set output = q
set nodes = ( 0 1 2 3 )
set nets = ( s0 s1 dn d )
set probes = ( xfake.s0 xfake.s1 xfake.dn d )
set inverted = ( 0 1 0 0 )
set checked = ( 0 1 )
set falls = ( 50 )
set grid = ( 10 20 50 100 )
set grid_settle = 300p
set nets_halvings = 6
CASE
echo "undecided = $&undecided"
echo "wrong_sense = $&wrong_sense"
echo "charge_error_pct = $&charge_error"
.endc

.end
