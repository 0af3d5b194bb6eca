made-up cell of voltage sources for the strike script tests, not a library cell

.param stored=0
.param charge=10f
.param tau_rise=5p
.param tau_fall=50p
.param scale=1 sense=1 stray=0
.param amplitude={scale*charge/(tau_fall-tau_rise)}
* The strike comes strike_delay after gate_half, the 50 % point of a GATE fall that the
* made-up cell has no pin for.
.param gate_half=300p
.param strike_delay=-200p
.param strike_at={gate_half+strike_delay}
.param settle=600p
.param push_fake0=0 push_fake1=0
.csparam strike_at={strike_at}
.csparam stop_at={strike_at+settle}
.csparam time_step=1p

* START
* held.ctl writes with write = 1 up to written_at and clamps every run after it at the
* state it took there. The made-up cell is the same either way, and each net sits behind
* 1 kOhm with no capacitance, so a clamp holds only the point at t = 0.
.param write=1
.param ic_fake0=0 ic_fake1=0 ic_out=0
.ic v(xfake.n0)={ic_fake0} v(xfake.n1)={ic_fake1} v(q)={ic_out}
.csparam written_at=50p
.csparam supply=1.8

* LEVELS
* Levels are fractions of the rail. A strike flips the cell when the charge on a struck node
* passes that node's threshold for the stored value, or lies inside the band, and the strike
* comes inside that node's window of strike_delay; the shifts move single levels off.
.param thr0_0=1 thr1_0=1 thr0_1=1 thr1_1=1
.param band_low=0 band_high=0
.param open0=-1 close0=1 open1=-1 close1=1
.param q_shift_start=0 n0_shift_start=0 n1_shift_start=0
.param q_shift_end=0 n0_shift_end=0 n1_shift_end=0
.param thr0={stored > 0.5 ? thr0_1 : thr0_0}
.param thr1={stored > 0.5 ? thr1_1 : thr1_0}
.param band={(charge > band_low)*(charge < band_high)}
.param hit0={abs(push_fake0)*((charge > thr0) + band)*(strike_delay > open0)*(strike_delay < close0)}
.param hit1={abs(push_fake1)*((charge > thr1) + band)*(strike_delay > open1)*(strike_delay < close1)}
.param flip={hit0 + hit1 > 0.5 ? 1 : 0}
.param after={flip > 0.5 ? 1 - stored : stored}
* A flip starts flip_delay after the strike and takes 50 ps. A strike inside the stall
* window of strike_delay leaves Q at mid-rail.
.param flip_delay=100p
.param stall_open=1 stall_close=1
.param stall={(strike_delay > stall_open)*(strike_delay < stall_close)}

* Q GLITCH
* Q leaves its level toward the other rail by glitch (a fraction of the rail) 200 ps after
* the strike, in 10 ps ramps around a flat top that is as long as the struck node's width.
.param glitch=0
.param width0_0=100p width1_0=100p width0_1=100p width1_1=100p
.param glitch_width={abs(push_fake0)*(stored > 0.5 ? width0_1 : width0_0) + abs(push_fake1)*(stored > 0.5 ? width1_1 : width1_0)}
.param glitch_at={strike_at + 200p}

* GATE EDGE
* n1 leaves its level toward the other rail by edge_dip (a fraction of the rail) for 60 ps
* from gate_half, the way a strike there pushes it, so the strike's first move stays right.
.param edge_dip=0

vpwr VPWR 0 1.8
xfake Q VPWR fake

.subckt fake Q VPWR
* Each node and Q sit behind 1 kOhm, so a strike source moves a node by its current.
vq qdrive qbase pwl(0 0 {glitch_at} 0 {glitch_at + 10p} {1.8*glitch*(1 - 2*stored)} {glitch_at + 10p + glitch_width} {1.8*glitch*(1 - 2*stored)} {glitch_at + 20p + glitch_width} 0)
vqbase qbase 0 pwl(0 {1.8*(stored + q_shift_start)} {strike_at + flip_delay} {1.8*(stored + q_shift_start)} {strike_at + flip_delay + 50p} {1.8*(after + q_shift_end + stall*(0.5 - after))})
v0 a0 0 pwl(0 {1.8*(stored + n0_shift_start)} {strike_at + flip_delay} {1.8*(stored + n0_shift_start)} {strike_at + flip_delay + 50p} {1.8*(after + n0_shift_end)})
v1 a1x 0 pwl(0 {1.8*(1 - stored + n1_shift_start)} {strike_at + flip_delay} {1.8*(1 - stored + n1_shift_start)} {strike_at + flip_delay + 50p} {1.8*(1 - after + n1_shift_end)})
vdip a1 a1x pwl(0 0 {gate_half} 0 {gate_half + 1p} {-1.8*edge_dip*(1 - 2*stored)} {gate_half + 60p} {-1.8*edge_dip*(1 - 2*stored)} {gate_half + 61p} 0)
rq qdrive Q 1k
r0 a0 n0 1k
r1 a1 n1 1k
.ends

ifake0 xfake.n0 0 exp(0 {-sense*push_fake0*amplitude} {strike_at} {tau_rise} {strike_at} {tau_fall})
ifake1 xfake.n1 0 exp(0 {-sense*(push_fake1 + stray)*amplitude} {strike_at} {tau_rise} {strike_at} {tau_fall})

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
set nodes = ( 0 1 )
set nets = ( n0 n1 )
set probes = ( xfake.n0 xfake.n1 )
set inverted = ( 0 1 )
CASE
echo "undecided = $&undecided"
echo "wrong_sense = $&wrong_sense"
echo "charge_error_pct = $&charge_error"
.endc

.end
