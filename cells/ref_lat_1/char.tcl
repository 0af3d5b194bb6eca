use ../common/latch_char.tcl

# STORAGE NODES
storage n0 IQ
storage n1 !IQ
