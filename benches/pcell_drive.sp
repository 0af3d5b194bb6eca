drive of the sweep's eight-finger devices beside the kit's devices of the same size

* Models and the extracted cases come from signoff:
*   signoff sim signoff/pcells.toml pcell_drive --corner tt

.param vdd=1.8

vdd VDD 0 {vdd}

* DRAWN CASES AND KIT DEVICES, FULLY ON
* Each drain is fed through its own 0 V source, which reads the current.
vcase_nfet VDD d_case_nfet 0
xcase_nfet d_case_nfet VDD 0 0 nfet_w042_f8
vkit_nfet VDD d_kit_nfet 0
xkit_nfet d_kit_nfet VDD 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=8

vcase_phvt d_case_phvt 0 0
xcase_phvt d_case_phvt 0 VDD VDD phvt_w042_f8
vkit_phvt d_kit_phvt 0 0
xkit_phvt d_kit_phvt 0 VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.35 m=8

vcase_pfet d_case_pfet 0 0
xcase_pfet d_case_pfet 0 VDD VDD pfet_w042_f8
vkit_pfet d_kit_pfet 0 0
xkit_pfet d_kit_pfet 0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=8

.control
set num_threads=1
op
let nfet_drive_ratio = i(vcase_nfet) / i(vkit_nfet)
let phvt_drive_ratio = i(vcase_phvt) / i(vkit_phvt)
let pfet_drive_ratio = i(vcase_pfet) / i(vkit_pfet)
print i(vcase_nfet) i(vkit_nfet) i(vcase_phvt) i(vkit_phvt) i(vcase_pfet) i(vkit_pfet)
print nfet_drive_ratio phvt_drive_ratio pfet_drive_ratio
.endc
.end
