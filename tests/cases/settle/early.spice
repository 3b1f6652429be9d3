.subckt stub
vy y 0 pwl(0 0 5.5005u 0 5.6u 0.25 5.84u 0.25 5.85u 0.2503 5.86u 0.25)
boutp outp 0 v = 0.8 - v(y) / 2
boutn outn 0 v = 0.8 + v(y) / 2
.ends
xdut stub
