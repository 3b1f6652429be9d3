.subckt stub
vy y 0 pwl(0 0 5.5005u 0 5.6u 0.25 5.91u 0.25 5.92u 0.2503 5.93u 0.25 5.94u 0.25 5.95u 0.2499 5.96u 0.25)
boutp outp 0 v = 0.8 - v(y) / 2
boutn outn 0 v = 0.8 + v(y) / 2
.ends
xdut stub
