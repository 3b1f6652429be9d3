vsupply vdd 0 1.8
iload vdd 0 pulse(0 0.3m 0.2u 1n 1n 499n 1u)
