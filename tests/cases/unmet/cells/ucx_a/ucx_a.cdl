.SUBCKT ucx_a A X VDD VSS
.ENDS
