* input offset from the integrator drift, for benches/offset.sp
.control
* reads y = outn - outp after the p2 of the first and the ninth cycle of the input bank
let y = v(xdut.outn) - v(xdut.outp)

* every p2 moves each summing-node capacitor's charge by C times the offset; the
* conversion sees this in all N + 1 + M cycles, so the drift is scaled by 273/256
meas tran y_first find y at=5.45u
meas tran y_last find y at=13.45u
let drift_per_cycle = (y_last - y_first) / 8
let offset_mv = 1000 * 3 * drift_per_cycle * 273 / 256
echo "offset_mv = $&offset_mv"
.endc
