by y 0 v = 1e7 * (time - 3.507u) * u(time - 3.507u) * u(3.517u - time) + 0.1 * u(time - 3.517u)
boutp outp 0 v = 0.8 + v(y) / 2
boutn outn 0 v = 0.8 - v(y) / 2
vrefp vrefp 0 1.2
vrefn vrefn 0 0.4
