vbattery vdd 0 1.8
rload vdd 0 18k
