# ucf_cfglat_1 placement: enable inverter | input stack, feedback stack | loop and output inverters.
NROW = "MN0 . MN1 MN2 MN4 MN3 . MN5! MN6"
PROW = "MP0 . MP1 MP2 MP4 MP3 . MP5! MP6"
