vdd vdd 0 1.8
