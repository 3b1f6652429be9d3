.subckt stub
by y 0 v = 0.25 * (1 - exp(-(time - 5.5005u) / 50n)) * u(time - 5.5005u)
boutp outp 0 v = 0.8 - v(y) / 2
.ends
xdut stub
