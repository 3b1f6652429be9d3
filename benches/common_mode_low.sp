* cicstep short conversions (N = 64, M = 16) of 0, +0.7 and -0.7 V at an input common mode of 0.7 V
.param input_cm=0.7
.include benches/common_mode.spice
.end
