# CORNERS
# Each corner names the kit's combined-model section and the Liberty it writes.
set corners {
    tt {process tt vdd 1.8 temp 25 library purlin_guard__tt_025C_1v80}
    ss {process ss vdd 1.6 temp 100 library purlin_guard__ss_100C_1v60}
}

# TABLE INDICES
# Slews are 20 % to 80 % in ns, loads in pF. The full ramp of an input edge is
# its slew over 0.6.
set slews {0.01 0.04 0.15 0.5 1.5}
set loads {0.0005 0.0015 0.004 0.012 0.035}
set constraint_slews {0.01 0.15 1.5}
set edge_slew 0.04                 ;# every edge that is not measured
set slew_low 0.2
set slew_high 0.8

# TIMING OF A SEQUENCE (ns)
set step 3.0                       ;# between vectors
set settle 8.0                     ;# after the measured edge
set quiet 0.5                      ;# window before an edge that gives the leakage to subtract
set tran_step 0.005
set tran_max 0.02

# CONSTRAINT SEARCH
# The first point of a table halves the wide bracket twelve times. Every later
# point starts from a bracket around the value that the points before it
# predict, widens it until it holds the boundary, and halves it down to the
# resolution of twelve halvings of 0.6 ns. The half widths are 0.6 ns over
# powers of two, so the halvings end on the resolution.
set halvings 12
set resolution [expr {0.6 / 4096}]
set line_half_width [expr {0.6 / 8}]       ;# predicted along one slew
set plane_half_width [expr {0.6 / 128}]    ;# predicted from three neighbours
set search {
    setup {-2.0 4.0}
    hold {-2.0 2.0}
    pulse {0.0 5.0}
}
set pushout 0.10                   ;# allowed delay push-out at a constraint
set rail_tolerance 0.10            ;# share of vdd for a settled node or a glitch
