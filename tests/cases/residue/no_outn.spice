.subckt stub
voutp outp 0 pwl(0 0.9 1u 0.9 1.001u 0.75 2u 0.75 2.001u 0.8 3u 0.8)
.ends
xdut stub
