pair strike on dice_lat_1, two storage nodes struck together while the latch holds

* Models and the extracted cell come from signoff:
*   signoff sim signoff/purlin.toml pair_strike_dice_lat_1 --corner tt

.param vdd=1.8
.param stored=0
.param charge=150f
.param tau_rise=5p
.param tau_fall=50p
.param amplitude={charge/(tau_fall-tau_rise)}
.param strike_at=1.5n
.param settle=2n
.param push0=0 push1=0 push2=0 push3=0
.csparam charge={charge}
.csparam strike_at={strike_at}
.csparam stop_at={strike_at+settle}

* SUPPLIES AND INPUTS
vpwr VPWR 0 {vdd}
vgnd VGND 0 0
vd D VGND {stored*vdd}
vgate GATE VGND pulse(0 {vdd} 0.1n 20p 20p 0.8n 10n)

xdut D GATE Q VPWR VGND dice_lat_1

* STRIKES
* Each source draws current out of its node into VGND, so push = 1 (toward VPWR)
* needs a negative current and push = -1 (toward VGND) a positive one.
istrike0 xdut.n0 VGND exp(0 {-push0*amplitude} {strike_at} {tau_rise} {strike_at} {tau_fall})
istrike1 xdut.n1 VGND exp(0 {-push1*amplitude} {strike_at} {tau_rise} {strike_at} {tau_fall})
istrike2 xdut.n2 VGND exp(0 {-push2*amplitude} {strike_at} {tau_rise} {strike_at} {tau_fall})
istrike3 xdut.n3 VGND exp(0 {-push3*amplitude} {strike_at} {tau_rise} {strike_at} {tau_fall})

.control
set num_threads=1
set rndseed=1

* CASES
* Cases 0 to 3 are the adjacent pairs (k, k+1), 4 and 5 the pairs that store the same value.
compose first_nodes values 0 1 2 3 0 1
compose second_nodes values 1 2 3 0 2 3

let adjacent_cases = 0
let adjacent_flips = 0
let adjacent_forward_cases = 0
let adjacent_forward_flips = 0
let forward_flips_by_value = vector(2) * 0
let adjacent_reverse_cases = 0
let adjacent_reverse_flips = 0
let same_value_cases = 0
let same_value_flips = 0
let undecided = 0
let wrong_sense = 0
let charge_error = 0

foreach stored 0 1
  foreach case 0 1 2 3 4 5
    * struck nodes and their stored levels, n0 = n2 = D
    let node_first = first_nodes[$case]
    let node_second = second_nodes[$case]
    let level_first = abs(node_first % 2 - $stored)
    let level_second = abs(node_second % 2 - $stored)
    let push_first = 1 - 2*level_first
    let push_second = 1 - 2*level_second
    set first = "$&node_first"
    set second = "$&node_second"

    set kind = same
    if $case lt 4
      set kind = reverse
      if level_first eq 0
        set kind = forward
      end
    end

    * RUN
    alterparam stored = $stored
    foreach node 0 1 2 3
      alterparam push$node = 0
    end
    alterparam push$first = $&push_first
    alterparam push$second = $&push_second
    reset
    * reset discards the save list, so it is given again before every run
    save all @istrike0[current] @istrike1[current] @istrike2[current] @istrike3[current]
    tran 5p $&stop_at

    * SAMPLES
    * before is the last point ahead of the strike, probe the first point 10 ps into it
    let last = length(time) - 1
    let index = vector(length(time))
    let before = vecmax((time lt strike_at) * index)
    let probe = vecmax((time lt strike_at + 10p) * index) + 1
    let rail = v(vpwr)[last]
    let tolerance = 0.1*rail
    let level = abs(vector(4) % 2 - $stored)
    let start = vector(4)
    let final = vector(4)
    foreach node 0 1 2 3
      let start[$node] = v(xdut.n$node)[before]
      let final[$node] = v(xdut.n$node)[last]
    end

    * VERDICT
    let written_error = vecmax(abs(start - level*rail))
    let held_error = vecmax(abs(final - level*rail))
    let flip_error = vecmax(abs(final - (1 - level)*rail))
    set flipped = 0
    set open = 0
    if written_error gt tolerance
      set result = unwritten
      set open = 1
    else
      if flip_error le tolerance
        set result = flipped
        set flipped = 1
      else
        if held_error le tolerance
          set result = held
        else
          set result = undecided
          set open = 1
        end
      end
    end

    * FIRST MOVES
    * A struck node that has not moved by the probe counts as a wrong move.
    let move = v(xdut.n$first)[probe] - v(xdut.n$first)[before]
    let wrong = move*push_first le 0
    set move_first = down
    if move gt 0
      set move_first = up
    end
    let move = v(xdut.n$second)[probe] - v(xdut.n$second)[before]
    let wrong = wrong + (move*push_second le 0)
    set move_second = down
    if move gt 0
      set move_second = up
    end
    set case_wrong = "$&wrong"

    * INJECTED CHARGE
    * @istrike$first[current] would be read as a list index, so all four sources are integrated.
    let injected = vector(4)
    let flow = integ(@istrike0[current])
    let injected[0] = flow[last]
    let flow = integ(@istrike1[current])
    let injected[1] = flow[last]
    let flow = integ(@istrike2[current])
    let injected[2] = flow[last]
    let flow = integ(@istrike3[current])
    let injected[3] = flow[last]
    let struck = vector(4) * 0
    let struck[$first] = 1
    let struck[$second] = 1
    let charge_miss = 100 * vecmax(abs(abs(injected) - struck*charge)) / charge
    set case_charge_error = "$&charge_miss"

    echo "case pair=$first,$second stored=$stored first=$first:$move_first,$second:$move_second result=$result kind=$kind"

    * TALLY
    destroy all
    let undecided = undecided + $open
    let wrong_sense = wrong_sense + $case_wrong
    if $case lt 4
      let adjacent_cases = adjacent_cases + 1
      let adjacent_flips = adjacent_flips + $flipped
      if level_first eq 0
        let adjacent_forward_cases = adjacent_forward_cases + 1
        let adjacent_forward_flips = adjacent_forward_flips + $flipped
        let forward_flips_by_value[$stored] = forward_flips_by_value[$stored] + $flipped
      else
        let adjacent_reverse_cases = adjacent_reverse_cases + 1
        let adjacent_reverse_flips = adjacent_reverse_flips + $flipped
      end
    else
      let same_value_cases = same_value_cases + 1
      let same_value_flips = same_value_flips + $flipped
    end
    if $case_charge_error gt charge_error
      let charge_error = $case_charge_error
    end
  end
end

* SUMMARY
echo "adjacent_flips = $&adjacent_flips"
echo "adjacent_cases = $&adjacent_cases"
echo "adjacent_forward_flips = $&adjacent_forward_flips"
echo "adjacent_forward_cases = $&adjacent_forward_cases"
let forward_flips_stored0 = forward_flips_by_value[0]
let forward_flips_stored1 = forward_flips_by_value[1]
echo "adjacent_forward_flips_stored0 = $&forward_flips_stored0"
echo "adjacent_forward_flips_stored1 = $&forward_flips_stored1"
echo "adjacent_reverse_flips = $&adjacent_reverse_flips"
echo "adjacent_reverse_cases = $&adjacent_reverse_cases"
echo "same_value_flips = $&same_value_flips"
echo "same_value_cases = $&same_value_cases"
echo "undecided = $&undecided"
echo "wrong_sense = $&wrong_sense"
echo "charge_error_pct = $&charge_error"
.endc

.end
