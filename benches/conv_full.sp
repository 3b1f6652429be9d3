* cicstep full conversion (N = 256, M = 16, 274 cycles) of +0.45 V with the sequencer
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
save v(xdut.p2d) v(xdut.inen_i) v(xdut.dac1en_i) v(xdut.dac2en_i) v(xdut.rst_i) v(xdut.d)
tran 20n 278u
rusage trantime
echo "clock_cycles = 278"

* COUNTS
let half = vecmax(v(vdd)) / 2
let cycles = 256
let complete = 1
let at = 277.9e-6
source $ROOT/benches/counts.ctl
echo "upper = $&upper"
echo "lower = $&lower"
let residue_at = 276.99e-6
source $ROOT/benches/residue.ctl
source $ROOT/benches/conversion.ctl

* RESULT
source $ROOT/benches/conv_full.ctl

* LEVEL AND DECISION EDGES
source $ROOT/benches/edges.ctl
rusage time
.endc
.end
