# ucf_rbuf_1 placement: two inverters, supplies inside; the gap lets AN leave its column.
NROW = "MN0! . MN1!"
PROW = "MP0! . MP1!"
