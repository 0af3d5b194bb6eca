channel-length leakage study, nfet_01v8 and pfet_01v8_hvt off-current at W 0.42 um
* tools/length_study.tcl puts the FET model files of each corner in place of
* the .lib line, and sets .temp.

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 25
.option gmin=1e-15 abstol=1e-15

.param width=0.42
.param vsupply=1.8
.param nfet_length=0.15
.param pfet_length=0.15

* CHECK GUARD
xguard_first 0 0 0 0 sky130_fd_pr__nfet_01v8 w=width l=0.25

* NFET OFF, GATE AND BODY AT SOURCE
xnfet ndrain 0 0 0 sky130_fd_pr__nfet_01v8 w=width l=nfet_length
vndrain ndrain 0 {vsupply}

* PFET OFF, DRAIN 1.8 V BELOW SOURCE
xpfet pdrain 0 0 0 sky130_fd_pr__pfet_01v8_hvt w=width l=pfet_length
vpdrain pdrain 0 {-vsupply}

* CHECK GUARD
xguard_last 0 0 0 0 sky130_fd_pr__nfet_01v8 w=width l=0.25

.control
set num_threads=1
set rndseed=1

* ngspice runs the BSIM4 parameter check only when a model name differs from the
* last one checked, and an op stops at the first fatal remark. Each device is
* therefore checked in its own op with the other parked at 0.25 um, a size that
* draws no remarks, and the guards keep the device under check from following
* itself after a fatal.
foreach point 0.15 0.17 0.18 0.19 0.25 0.34 0.35 0.36 0.38 0.4 0.45 0.5 1.0

  * CHECK NFET
  unset ng_nomodcheck
  alterparam nfet_length=$point
  alterparam pfet_length=0.25
  reset
  destroy all
  echo "check begin nfet_01v8 $point"
  op
  echo "check end nfet_01v8 $point"

  * CHECK PFET
  alterparam nfet_length=0.25
  alterparam pfet_length=$point
  reset
  destroy all
  echo "check begin pfet_01v8_hvt $point"
  op
  echo "check end pfet_01v8_hvt $point"

  * MEASURE
  * The check is off here so a refused parameter set still gives a current.
  * The runner flags it from the check blocks above.
  set ng_nomodcheck
  alterparam nfet_length=$point
  alterparam pfet_length=$point
  reset
  destroy all
  op

  let nfet_length_used = @m.xnfet.msky130_fd_pr__nfet_01v8[l]
  let nfet_ioff = abs(i(vndrain))
  let nfet_gidl = abs(@m.xnfet.msky130_fd_pr__nfet_01v8[igidl])
  echo "ioff nfet_01v8 $point $&nfet_length_used $&nfet_ioff $&nfet_gidl"
  showmod m.xnfet.msky130_fd_pr__nfet_01v8 : lmin lmax wmin wmax

  let pfet_length_used = @m.xpfet.msky130_fd_pr__pfet_01v8_hvt[l]
  let pfet_ioff = abs(i(vpdrain))
  let pfet_gidl = abs(@m.xpfet.msky130_fd_pr__pfet_01v8_hvt[igidl])
  echo "ioff pfet_01v8_hvt $point $&pfet_length_used $&pfet_ioff $&pfet_gidl"
  showmod m.xpfet.msky130_fd_pr__pfet_01v8_hvt : lmin lmax wmin wmax
end
.endc

.end
