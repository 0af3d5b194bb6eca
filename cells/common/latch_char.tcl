# Every sequence is a list of input vectors: the first sets the operating
# point, and each later one is applied a step apart. The last vector of a
# delay, toggle or capacitance sequence moves one pin alone, and that edge is
# measured.

pin D input
pin GATE input -clock
pin Q output -function IQ
supply VPWR power
supply VGND ground

latch IQ IQ_N -data_in D -enable GATE

# DELAY ARCS
arc D Q -type combinational -sense positive_unate \
    -rise {{D 0 GATE 1} {D 1}} \
    -fall {{D 1 GATE 1} {D 0}}

arc GATE Q -type rising_edge -sense non_unate \
    -rise {{D 0 GATE 1} {GATE 0} {D 1} {GATE 1}} \
    -fall {{D 1 GATE 1} {GATE 0} {D 0} {GATE 1}}

# SETUP AND HOLD
# D moves while GATE is high, so the latch holds the opposite value first.
constraint D GATE -edge fall -output Q \
    -rise {{D 0 GATE 1}} \
    -fall {{D 1 GATE 1}}

# PULSE WIDTH
# A high pulse on GATE must write D over the opposite stored value.
pulse GATE -level high -output Q \
    -sequences {{{D 0 GATE 1} {GATE 0} {D 1}} {{D 1 GATE 1} {GATE 0} {D 0}}}

# INPUT PINS
# Capacitance is the largest charge over swing, GATE high included, because
# D then also drives the storage nodes through the access devices.
capacitance D \
    -rise {{{D 0 GATE 0} {D 1}} {{D 0 GATE 1} {D 1}}} \
    -fall {{{D 1 GATE 0} {D 0}} {{D 1 GATE 1} {D 0}}}
capacitance GATE \
    -rise {{{D 0 GATE 1} {GATE 0} {GATE 1}} {{D 1 GATE 1} {GATE 0} {GATE 1}}} \
    -fall {{{D 0 GATE 1} {GATE 0}} {{D 1 GATE 1} {GATE 0}}}

# Energy of an input edge that moves no output.
toggle D \
    -rise {{{D 0 GATE 1} {GATE 0} {D 1}} {{D 1 GATE 1} {GATE 0} {D 0} {D 1}}} \
    -fall {{{D 1 GATE 1} {GATE 0} {D 0}} {{D 0 GATE 1} {GATE 0} {D 1} {D 0}}}
toggle GATE \
    -rise {{{D 0 GATE 1} {GATE 0} {GATE 1}} {{D 1 GATE 1} {GATE 0} {GATE 1}}} \
    -fall {{{D 0 GATE 1} {GATE 0}} {{D 1 GATE 1} {GATE 0}}}

# LEAKAGE STATES
leakage D&GATE&Q -state {IQ 1} -write {{D 1 GATE 1}}
leakage !D&GATE&!Q -state {IQ 0} -write {{D 0 GATE 1}}
leakage D&!GATE&Q -state {IQ 1} -write {{D 1 GATE 1} {GATE 0}}
leakage D&!GATE&!Q -state {IQ 0} -write {{D 0 GATE 1} {GATE 0} {D 1}}
leakage !D&!GATE&Q -state {IQ 1} -write {{D 1 GATE 1} {GATE 0} {D 0}}
leakage !D&!GATE&!Q -state {IQ 0} -write {{D 0 GATE 1} {GATE 0}}
