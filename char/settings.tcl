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
# Twelve halvings, from a bracket around the neighbouring point's result or,
# where that bracket does not hold the boundary, from the wide one.
set halvings 12
set seed_half_width 0.3
set search {
    setup {-2.0 4.0}
    hold {-2.0 2.0}
    pulse {0.0 5.0}
}
set pushout 0.10                   ;# allowed delay push-out at a constraint
set rail_tolerance 0.10            ;# share of vdd for a settled node or a glitch
