# ucf_rmux8_1 placement: the S0 inverter, the four first-level AOI22 nodes (A0..A7), the second
# level with XL5 first (N2, N3 from its left neighbours, N0 and N1 pass over it to XL4), the S1
# inverter, the last node and the S2 and output inverters. The triple gaps hold each node's four
# contacted gates and pin runs. At most five nets cross any gap in this order (the
# former tree order, XL0 MN0 XL1 XL4 XL2 MN1 XL3 XL5 MN2 XL6 MN3, six over XL2), which
# leaves the router room for PIN_ESCAPE.
NROW = "MN0 . . . XL0.MN1 XL0.MN2 XL0.MN3 XL0.MN4 . . . XL1.MN1 XL1.MN2 XL1.MN3 XL1.MN4 . . . XL2.MN1 XL2.MN2 XL2.MN3 XL2.MN4 . . . XL3.MN1 XL3.MN2 XL3.MN3 XL3.MN4 . . . XL5.MN1 XL5.MN2 XL5.MN3 XL5.MN4 . . . XL4.MN1 XL4.MN2 XL4.MN3 XL4.MN4 . . . MN1 . . . XL6.MN1 XL6.MN2 XL6.MN3 XL6.MN4 . . . MN2 . . . MN3"
PROW = "MP0 . . . XL0.MP1 XL0.MP2 XL0.MP3 XL0.MP4 . . . XL1.MP1 XL1.MP2 XL1.MP3 XL1.MP4 . . . XL2.MP1 XL2.MP2 XL2.MP3 XL2.MP4 . . . XL3.MP1 XL3.MP2 XL3.MP3 XL3.MP4 . . . XL5.MP1 XL5.MP2 XL5.MP3 XL5.MP4 . . . XL4.MP1 XL4.MP2 XL4.MP3 XL4.MP4 . . . MP1 . . . XL6.MP1 XL6.MP2 XL6.MP3 XL6.MP4 . . . MP2 . . . MP3"
# every signal pin keeps a Metal2 way out of its access run (one more free column beside it, or two
# free rows above or below it): OpenROAD's pin access needs a clean Metal2 stub out of the Via1 it
# drops on the pin, and the former layout had A2..A5 walled in by the cell's own Metal2 (DRT-0073)
PIN_ESCAPE = True
