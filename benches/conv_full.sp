* cicstep full conversion (N = 256, M = 16, 274 cycles) of +0.45 V with the sequencer
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include spice/cicstep.spice
.include spice/sequencer.spice
.include benches/fixture.spice
.include benches/channel.spice

* INPUT
vinp_source vinp_source 0 1.025
rinp vinp_source vinp 200
vinn_source vinn_source 0 0.575
rinn vinn_source vinn 200

* SEQUENCER PINS
* start is seen at the rising edge of 3 us, and the conversion is done 274 cycles later
vstart start_source 0 pwl(0 0 2.3u 0 2.301u {vdd} 3.3u {vdd} 3.301u 0)
rstart start_source start 1k
rshort short 0 1k
rtm tm 0 1k

.option klu
.control
save v(vdd) v(done) v(u0) v(u1) v(u2) v(u3) v(u4) v(u5) v(u6) v(u7) v(u8) v(u9) v(u10) v(u11)
save v(l0) v(l1) v(l2) v(l3) v(l4) v(l5) v(xdut.outp) v(xdut.outn)
save v(xdut.p2d) v(xdut.xphase.inen_l) v(xdut.xphase.dac1en_l) v(xdut.xphase.dac2en_l) v(xdut.xphase.rst_l) v(xdut.d)
tran 20n 278u
rusage trantime
echo "clock_cycles = 278"

* COUNTS
let half = vecmax(v(vdd)) / 2
let at = 277.9e-6
source $ROOT/benches/counts.ctl
echo "upper = $&upper"
echo "lower = $&lower"

* Vin = (Qupper + K Qlower) Vr1 / N at the nominal K = 0.125
let result_mv = 1000 * (upper + 0.125 * lower) * 0.8 / 256
let error_mv = abs(result_mv - 450)
echo "result_mv = $&result_mv"

* RESIDUE-CORRECTED RESULT
* +0.45 V sits on a code centre, so the row reads 0 for any analog error under half a step
let residue_at = 276.99e-6
source $ROOT/benches/residue.ctl
let residue_result_mv = 1000 * ((upper + 0.125 * lower) * 0.8 + residue) / 256
let residue_error_mv = abs(residue_result_mv - 450)
echo "residue_result_mv = $&residue_result_mv"
if done_level gt half
  echo "error_mv = $&error_mv"
  echo "residue_error_mv = $&residue_error_mv"
else
  echo "the conversion was not done at its reading"
end

* LEVEL AND DECISION EDGES
source $ROOT/benches/edges.ctl
rusage time
.endc
.end
