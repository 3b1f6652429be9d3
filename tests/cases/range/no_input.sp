* a deck with no input sources, as conv_full.sp would be if its input were a pwl pair
vin_source vinp_source vinn_source pwl(0 0 1u 0.45)
.end
