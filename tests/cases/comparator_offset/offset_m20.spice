vdd vdd 0 1.8
bd d 0 v = 1.8 * u(v(cinp) - v(cinn) + 20m)
rd d 0 1meg
