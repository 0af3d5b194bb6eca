# purlin-guard

Soft-error-hardened storage cells for SKY130 (sky130A). Every layout is drawn
by our own Tcl PCell procs in Magic 8.3 batch mode, and the cells are meant to
tile by abutment into a pitch-matched triple-redundant register slice for
always-on retention blocks. The figure of merit is hold-state leakage next to
the kit's sky130_fd_sc_hd dlxtp_1, maj3_1 and dfrtp_1, and hardness is shown by
current-pulse strike benches.

## Set-up

On a fresh machine, from the project's root:

    make          # build every cell and view under build/
    make test     # own tests, then signoff, then signoff/pending

`make` also draws the 78 cases of the PCell sweep under build/pcells
(`make sweep`), which `make test` hands to signoff with signoff/pcells.toml,
and characterises every cell at tt and ss into build/lib (`make char`, on the
netlists of `signoff extract`) with its Verilog in build/verilog. `make views`
copies the built LEF, Liberty and Verilog into `lef/`, `lib/` and `verilog/`;
run it before committing a change to a layout or a characterisation, because
sign-off compares the committed views with the ones just built. `JOBS=N`
limits the characteriser to N ngspice sessions at once.

Three targets stand outside `make` and write committed documents:

| Target | Writes |
| --- | --- |
| `make length-study` | the channel-length leakage study in doc/leakage.rst |
| `make variant-study` | the circuit variants of dice_lat_1 on their schematics, into build/variants/table.txt for doc/dice_lat_1.rst (about 112 signoff runs; `JOBS=N` runs N at once) |
| `make leakage-hot` | the hold-leakage bench at ff, 125 C and 1.8 V, and dlxtp_1 from the kit's SPICE netlist beside its extraction at tt, ss and ff, into doc/leakage.rst |
| `make datasheets` | doc/datasheets/CELL.rst from the last `make test` and `make leakage-hot` |

`make test` runs both again and fails where a committed figure is no longer
the one a run gives, so a change that moves a figure must bring its document.
It also renders each datasheet with rst2pdf and the style in
doc/datasheets/style.yaml, and fails where one takes more than a page.

## Tools

| Tool | Used for |
| --- | --- |
| Magic 8.3 with the sky130A tech files under `$PDK_ROOT` | layout, GDS and LEF |
| ngspice 45 | benches and characterisation |
| iverilog | Verilog models, read by signoff's logic check and tests/verilog.test |
| tclsh 8.6 with tcllib | generators and own tests |
| `$PYTHON_EXE` with the klayout module | GDS audits |
| netgen | LVS, run by signoff |
| rst2pdf and pdfinfo (poppler-utils) | the check that each datasheet renders on one page |
| `signoff` | the project's sign-off |

`signoff` is installed on the machine and is the project's sign-off. Its last
line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means
that every failing item is listed in signoff/pending with its reason, and the
release waits until that list is empty. `.ci/run` checks for each tool,
installs what is missing, and runs both commands above.

## Layout of the repository

| Path | Contents |
| --- | --- |
| `pcell/` | PCell procs (`pcell::fet`, `tap`, `ring`, `via_stack`) and the rule values they use |
| `tools/` | GDS audit (`gds_audit.py`), pair separation, the length study's reader, the hot-corner leakage runner, the Magic batch wrapper |
| `slice/spec.tcl` | bit pitch, tracks, rails and rows of the slice |
| `cells/CELL/` | layout generator of each cell, its CDL written apart from the layout, and its characterisation (`char.tcl`) |
| `cells/common/` | the strip drawer shared by the latch layouts, and the latch description shared by their `char.tcl` |
| `char/` | characteriser (`char.tcl`), its Liberty reader and the Verilog writer (`verilog.tcl`) |
| `lef/`, `lib/`, `verilog/` | committed LEF, Liberty (tt and ss) and Verilog views |
| `benches/` | ngspice decks run by signoff: hold leakage, strikes (with their shared scripts in `benches/strike/`), pair strikes, strikes on every net, write and timing, the length study; `benches/variants/` holds the variant study's decks and their generator |
| `signoff/` | sign-off configurations (`purlin.toml` for the library, `pcells.toml` for the PCell sweep, `dice_lat_1_variants.toml` for the variant study), the locked limits and the pending list |
| `tests/` | own tests, test cases (the PCell sweep among them) and planted faults |
| `doc/` | design notes, the datasheet generator (`datasheet.tcl`) and the datasheets |
