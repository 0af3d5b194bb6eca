off current of a lone PMOS across the kit's width bins

* signoff sim signoff/dice_lat_1_variants.toml pmos_width_bins --corner tt --at vdd=1.8
* Each device has gate, source and body at the supply and its drain at 0, with the
* diffusions of a strip end (0.265 um long) on both sides. The cell is there only because
* a bench must hold one.

* SUPPLY AND CELL
vpwr vpwr 0 {vdd}
vd d 0 0
vgate gate 0 0
xdut d gate q vpwr 0 dice_lat_1

* DEVICES
vhvt_l25_w42 shvt_l25_w42 0 {vdd}
xhvt_l25_w42 0 shvt_l25_w42 shvt_l25_w42 shvt_l25_w42 sky130_fd_pr__pfet_01v8_hvt ad=0.1113 pd=1.370 as=0.1113 ps=1.370 w=0.42 l=0.25
vhvt_l25_w55 shvt_l25_w55 0 {vdd}
xhvt_l25_w55 0 shvt_l25_w55 shvt_l25_w55 shvt_l25_w55 sky130_fd_pr__pfet_01v8_hvt ad=0.1458 pd=1.630 as=0.1458 ps=1.630 w=0.55 l=0.25
vhvt_l25_w56 shvt_l25_w56 0 {vdd}
xhvt_l25_w56 0 shvt_l25_w56 shvt_l25_w56 shvt_l25_w56 sky130_fd_pr__pfet_01v8_hvt ad=0.1484 pd=1.650 as=0.1484 ps=1.650 w=0.56 l=0.25
vhvt_l25_w70 shvt_l25_w70 0 {vdd}
xhvt_l25_w70 0 shvt_l25_w70 shvt_l25_w70 shvt_l25_w70 sky130_fd_pr__pfet_01v8_hvt ad=0.1855 pd=1.930 as=0.1855 ps=1.930 w=0.7 l=0.25
vhvt_l25_w100 shvt_l25_w100 0 {vdd}
xhvt_l25_w100 0 shvt_l25_w100 shvt_l25_w100 shvt_l25_w100 sky130_fd_pr__pfet_01v8_hvt ad=0.2650 pd=2.530 as=0.2650 ps=2.530 w=1.0 l=0.25
vhvt_l25_w126 shvt_l25_w126 0 {vdd}
xhvt_l25_w126 0 shvt_l25_w126 shvt_l25_w126 shvt_l25_w126 sky130_fd_pr__pfet_01v8_hvt ad=0.3339 pd=3.050 as=0.3339 ps=3.050 w=1.26 l=0.25
vhvt_l35_w42 shvt_l35_w42 0 {vdd}
xhvt_l35_w42 0 shvt_l35_w42 shvt_l35_w42 shvt_l35_w42 sky130_fd_pr__pfet_01v8_hvt ad=0.1113 pd=1.370 as=0.1113 ps=1.370 w=0.42 l=0.35
vhvt_l35_w55 shvt_l35_w55 0 {vdd}
xhvt_l35_w55 0 shvt_l35_w55 shvt_l35_w55 shvt_l35_w55 sky130_fd_pr__pfet_01v8_hvt ad=0.1458 pd=1.630 as=0.1458 ps=1.630 w=0.55 l=0.35
vhvt_l35_w56 shvt_l35_w56 0 {vdd}
xhvt_l35_w56 0 shvt_l35_w56 shvt_l35_w56 shvt_l35_w56 sky130_fd_pr__pfet_01v8_hvt ad=0.1484 pd=1.650 as=0.1484 ps=1.650 w=0.56 l=0.35
vhvt_l35_w70 shvt_l35_w70 0 {vdd}
xhvt_l35_w70 0 shvt_l35_w70 shvt_l35_w70 shvt_l35_w70 sky130_fd_pr__pfet_01v8_hvt ad=0.1855 pd=1.930 as=0.1855 ps=1.930 w=0.7 l=0.35
vhvt_l35_w100 shvt_l35_w100 0 {vdd}
xhvt_l35_w100 0 shvt_l35_w100 shvt_l35_w100 shvt_l35_w100 sky130_fd_pr__pfet_01v8_hvt ad=0.2650 pd=2.530 as=0.2650 ps=2.530 w=1.0 l=0.35
vhvt_l35_w126 shvt_l35_w126 0 {vdd}
xhvt_l35_w126 0 shvt_l35_w126 shvt_l35_w126 shvt_l35_w126 sky130_fd_pr__pfet_01v8_hvt ad=0.3339 pd=3.050 as=0.3339 ps=3.050 w=1.26 l=0.35
vsvt_l25_w42 ssvt_l25_w42 0 {vdd}
xsvt_l25_w42 0 ssvt_l25_w42 ssvt_l25_w42 ssvt_l25_w42 sky130_fd_pr__pfet_01v8 ad=0.1113 pd=1.370 as=0.1113 ps=1.370 w=0.42 l=0.25
vsvt_l25_w55 ssvt_l25_w55 0 {vdd}
xsvt_l25_w55 0 ssvt_l25_w55 ssvt_l25_w55 ssvt_l25_w55 sky130_fd_pr__pfet_01v8 ad=0.1458 pd=1.630 as=0.1458 ps=1.630 w=0.55 l=0.25
vsvt_l25_w56 ssvt_l25_w56 0 {vdd}
xsvt_l25_w56 0 ssvt_l25_w56 ssvt_l25_w56 ssvt_l25_w56 sky130_fd_pr__pfet_01v8 ad=0.1484 pd=1.650 as=0.1484 ps=1.650 w=0.56 l=0.25
vsvt_l25_w70 ssvt_l25_w70 0 {vdd}
xsvt_l25_w70 0 ssvt_l25_w70 ssvt_l25_w70 ssvt_l25_w70 sky130_fd_pr__pfet_01v8 ad=0.1855 pd=1.930 as=0.1855 ps=1.930 w=0.7 l=0.25
vsvt_l25_w100 ssvt_l25_w100 0 {vdd}
xsvt_l25_w100 0 ssvt_l25_w100 ssvt_l25_w100 ssvt_l25_w100 sky130_fd_pr__pfet_01v8 ad=0.2650 pd=2.530 as=0.2650 ps=2.530 w=1.0 l=0.25
vsvt_l25_w126 ssvt_l25_w126 0 {vdd}
xsvt_l25_w126 0 ssvt_l25_w126 ssvt_l25_w126 ssvt_l25_w126 sky130_fd_pr__pfet_01v8 ad=0.3339 pd=3.050 as=0.3339 ps=3.050 w=1.26 l=0.25
vsvt_l35_w42 ssvt_l35_w42 0 {vdd}
xsvt_l35_w42 0 ssvt_l35_w42 ssvt_l35_w42 ssvt_l35_w42 sky130_fd_pr__pfet_01v8 ad=0.1113 pd=1.370 as=0.1113 ps=1.370 w=0.42 l=0.35
vsvt_l35_w55 ssvt_l35_w55 0 {vdd}
xsvt_l35_w55 0 ssvt_l35_w55 ssvt_l35_w55 ssvt_l35_w55 sky130_fd_pr__pfet_01v8 ad=0.1458 pd=1.630 as=0.1458 ps=1.630 w=0.55 l=0.35
vsvt_l35_w56 ssvt_l35_w56 0 {vdd}
xsvt_l35_w56 0 ssvt_l35_w56 ssvt_l35_w56 ssvt_l35_w56 sky130_fd_pr__pfet_01v8 ad=0.1484 pd=1.650 as=0.1484 ps=1.650 w=0.56 l=0.35
vsvt_l35_w70 ssvt_l35_w70 0 {vdd}
xsvt_l35_w70 0 ssvt_l35_w70 ssvt_l35_w70 ssvt_l35_w70 sky130_fd_pr__pfet_01v8 ad=0.1855 pd=1.930 as=0.1855 ps=1.930 w=0.7 l=0.35
vsvt_l35_w100 ssvt_l35_w100 0 {vdd}
xsvt_l35_w100 0 ssvt_l35_w100 ssvt_l35_w100 ssvt_l35_w100 sky130_fd_pr__pfet_01v8 ad=0.2650 pd=2.530 as=0.2650 ps=2.530 w=1.0 l=0.35
vsvt_l35_w126 ssvt_l35_w126 0 {vdd}
xsvt_l35_w126 0 ssvt_l35_w126 ssvt_l35_w126 ssvt_l35_w126 sky130_fd_pr__pfet_01v8 ad=0.3339 pd=3.050 as=0.3339 ps=3.050 w=1.26 l=0.35

.control
set num_threads=1
op
let hvt_l25_w42_pa = -i(vhvt_l25_w42)*1e12
let hvt_l25_w55_pa = -i(vhvt_l25_w55)*1e12
let hvt_l25_w56_pa = -i(vhvt_l25_w56)*1e12
let hvt_l25_w70_pa = -i(vhvt_l25_w70)*1e12
let hvt_l25_w100_pa = -i(vhvt_l25_w100)*1e12
let hvt_l25_w126_pa = -i(vhvt_l25_w126)*1e12
let hvt_l35_w42_pa = -i(vhvt_l35_w42)*1e12
let hvt_l35_w55_pa = -i(vhvt_l35_w55)*1e12
let hvt_l35_w56_pa = -i(vhvt_l35_w56)*1e12
let hvt_l35_w70_pa = -i(vhvt_l35_w70)*1e12
let hvt_l35_w100_pa = -i(vhvt_l35_w100)*1e12
let hvt_l35_w126_pa = -i(vhvt_l35_w126)*1e12
let svt_l25_w42_pa = -i(vsvt_l25_w42)*1e12
let svt_l25_w55_pa = -i(vsvt_l25_w55)*1e12
let svt_l25_w56_pa = -i(vsvt_l25_w56)*1e12
let svt_l25_w70_pa = -i(vsvt_l25_w70)*1e12
let svt_l25_w100_pa = -i(vsvt_l25_w100)*1e12
let svt_l25_w126_pa = -i(vsvt_l25_w126)*1e12
let svt_l35_w42_pa = -i(vsvt_l35_w42)*1e12
let svt_l35_w55_pa = -i(vsvt_l35_w55)*1e12
let svt_l35_w56_pa = -i(vsvt_l35_w56)*1e12
let svt_l35_w70_pa = -i(vsvt_l35_w70)*1e12
let svt_l35_w100_pa = -i(vsvt_l35_w100)*1e12
let svt_l35_w126_pa = -i(vsvt_l35_w126)*1e12
print hvt_l25_w42_pa hvt_l25_w55_pa hvt_l25_w56_pa hvt_l25_w70_pa hvt_l25_w100_pa hvt_l25_w126_pa hvt_l35_w42_pa hvt_l35_w55_pa hvt_l35_w56_pa hvt_l35_w70_pa hvt_l35_w100_pa hvt_l35_w126_pa
print svt_l25_w42_pa svt_l25_w55_pa svt_l25_w56_pa svt_l25_w70_pa svt_l25_w100_pa svt_l25_w126_pa svt_l35_w42_pa svt_l35_w55_pa svt_l35_w56_pa svt_l35_w70_pa svt_l35_w100_pa svt_l35_w126_pa
.endc

.end
