.SUBCKT ucx_b D CLK Q VDD VSS
.ENDS
