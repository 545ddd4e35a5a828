# ucf_rmux2_1 placement: select inverter | the two transmission gates sharing M | output inverters.
# The PMOS gates are mirrored so each TG column carries one select net straight through.
NROW = "MN0 . MN1 MN2 . MN3! MN4"
PROW = "MP0 . MP2 MP1 . MP3! MP4"
