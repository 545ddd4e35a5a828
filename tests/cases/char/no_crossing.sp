* a node held at 0.1 V: the measurement below never finds its crossing (tests/test_char.py)
Vx x 0 DC 0.1
Rx x 0 1k
.meas tran tx WHEN v(x)=0.6 RISE=1
