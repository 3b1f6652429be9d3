.subckt stub
by y 0 v = 1e3 * time
boutp outp 0 v = 0.8 - v(y) / 2
.ends
xdut stub
