use ../common/latch_char.tcl

# STORAGE NODES
storage n0 IQ
storage n1 !IQ
storage n2 IQ
storage n3 !IQ
