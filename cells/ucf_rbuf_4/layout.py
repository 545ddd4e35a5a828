# ucf_rbuf_4 placement: input inverter (supply outside), a gap for AN, then the four-finger output.
NROW = "MN0! . MN1*4"
PROW = "MP0! . MP1*4"
