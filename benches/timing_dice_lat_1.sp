D to Q delay of dice_lat_1 with GATE high, and setup of D to the fall of GATE

* POINT
* 0.04 ns slew from 20 % to 80 %, a full ramp of 0.04/0.6 ns, into 1.5 fF: a
* point of the Liberty tables. Edges are placed by their 50 % points.
.param ramp={0.04n/0.6}
.param load=1.5f
.param d_from=0
.param d_edge=1.5n
.param gate_fall=1u

* SUPPLIES AND INPUTS
vpwr VPWR 0 {vdd}
vgnd VGND 0 0
vgate GATE VGND pwl(0 {vdd} {gate_fall-ramp/2} {vdd} {gate_fall+ramp/2} 0)
vd D VGND pwl(0 {d_from*vdd} {d_edge-ramp/2} {d_from*vdd} {d_edge+ramp/2} {(1-d_from)*vdd})

xdut D GATE Q VPWR VGND dice_lat_1
cload Q VGND {load}

* OLD VALUE
* The nodesets start the cell at D's first level even where it cannot write
* that level, so such a cell fails on its own write below.
.nodeset v(xdut.n0)={d_from*vdd} v(xdut.n1)={(1-d_from)*vdd} v(xdut.n2)={d_from*vdd}
+ v(xdut.n3)={(1-d_from)*vdd} v(q)={d_from*vdd}

.control
set num_threads=1

* SEARCH
* Setup is the lead of D over GATE's fall, bisected in 12 halvings of -0.5 to
* 2.5 ns (0.73 ps). Each edge of D takes 15 runs: GATE held high, which gives
* the D to Q delay, both ends of the bracket, then the halvings. A run passes
* when Q and n0 to n3 end within 10 % of the supply of the new value and Q's
* last crossing of mid-rail comes at most 1.10 times that delay after D's.
let bracket_low = -0.5n
let bracket_high = 2.5n
let anchor = 4n
let stop = anchor + 4n
let pushout = 0.10

foreach from 0 1
  if $from eq 0
    set edge = rise
  else
    set edge = fall
  end
  let low = bracket_low
  let high = bracket_high
  let run = 0
  repeat 15
    let fall_at = anchor
    if run eq 0
      let fall_at = 1u
      let value = bracket_high
    else
      if run eq 1
        let value = bracket_low
      else
        if run eq 2
          let value = bracket_high
        else
          let value = (low + high)/2
        end
      end
    end
    let edge_at = anchor - value
    let check_at = edge_at - 0.1n
    if fall_at lt edge_at
      let check_at = fall_at - 0.1n
    end

    * RUN
    alterparam d_from = $from
    alterparam d_edge = $&edge_at
    alterparam gate_fall = $&fall_at
    reset
    tran 2p $&stop 0 5p

    * VERDICT
    let last = length(time) - 1
    let index = vector(length(time))
    let start = vecmax((time lt check_at) * index)
    let rail = v(vpwr)[last]
    let half = rail/2
    let tolerance = 0.1*rail
    let level = (1 - $from)*rail
    let wrong = abs(v(q)[last] - level) gt tolerance
    let early = abs(v(q)[start] - (rail - level)) gt tolerance
    foreach node n0 n2
      let wrong = wrong + (abs(v(xdut.{$node})[last] - level) gt tolerance)
      let early = early + (abs(v(xdut.{$node})[start] - (rail - level)) gt tolerance)
    end
    foreach node n1 n3
      let wrong = wrong + (abs(v(xdut.{$node})[last] - (rail - level)) gt tolerance)
      let early = early + (abs(v(xdut.{$node})[start] - level) gt tolerance)
    end
    set held = 1
    if early gt 0
      set held = 0
    end
    set written = 0
    set delay_text = unmeasured
    if wrong eq 0
      set written = 1
      meas tran q_delay trig v(d) val=$&half $edge=1 targ v(q) val=$&half $edge=last
      set delay_text = "$&q_delay"
    end
    let lead_ps = value/1p
    echo "timing: $edge run $&run, D $&lead_ps ps ahead, written $written, delay $delay_text"
    destroy all

    * BOOKKEEPING
    * A cell that lost the old value before D or GATE moved, a reference that
    * does not write, or a bracket end on the wrong side names a vector that
    * does not exist, so the run ends in an error.
    if $held eq 0
      echo "timing: $edge run $&run did not hold the old value before D or GATE moved"
      let old_value_lost = missing_vector
    end
    if run eq 0
      if $written eq 0
        echo "timing: $edge reference run did not write"
      end
      let reference_{$edge} = $delay_text
      let limit = (1 + pushout)*reference_{$edge}
    else
      let pass = 0
      if $written eq 1
        let pass = $delay_text le limit
      end
      if run eq 1
        if pass eq 1
          echo "timing: $edge passes at the bracket's low end"
          let bracket_end_passes = missing_vector
        end
      else
        if run eq 2
          if pass eq 0
            echo "timing: $edge fails at the bracket's high end"
            let bracket_end_fails = missing_vector
          end
        else
          if pass eq 1
            let high = value
          else
            let low = value
          end
        end
      end
    end
    let run = run + 1
  end
  let setup_{$edge} = high
end

* FIGURES
let d_q_rise_ps = reference_rise/1p
let d_q_fall_ps = reference_fall/1p
let setup_rise_ps = setup_rise/1p
let setup_fall_ps = setup_fall/1p
let setup_ps = setup_rise_ps
if setup_fall_ps gt setup_ps
  let setup_ps = setup_fall_ps
end
print d_q_rise_ps d_q_fall_ps
print setup_rise_ps setup_fall_ps setup_ps
.endc

.end
