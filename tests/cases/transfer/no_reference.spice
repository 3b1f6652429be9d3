by y 0 v = 1e7 * (time - 3.507u) * u(time - 3.507u) * u(3.527u - time) + (0.3 - 0.1 * exp(-(time - 3.527u) / 20n)) * u(time - 3.527u)
boutp outp 0 v = 0.8 + v(y) / 2
boutn outn 0 v = 0.8 - v(y) / 2
