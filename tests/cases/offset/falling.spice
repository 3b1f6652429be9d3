.subckt stub
by y 0 v = 0.05 - 0.5e3 * time
boutp outp 0 v = 0.8 - v(y) / 2
boutn outn 0 v = 0.8 + v(y) / 2
.ends
xdut stub
