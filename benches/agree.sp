* cicstep agreement run on transistors: short conversions of -0.6 and +0.6 V, then the short test mode
.include spice/cicstep.spice
.include spice/sequencer.spice
.include benches/fixture.spice
.include benches/channel.spice

* INPUT
* -0.6 V, then +0.6 V from 77.3 us, inside step 2 of the first conversion
vinp_source vinp_source 0 pwl(0 0.5 77.3u 0.5 77.301u 1.1)
rinp vinp_source vinp 200
vinn_source vinn_source 0 pwl(0 1.1 77.3u 1.1 77.301u 0.5)
rinn vinn_source vinn 200

* SEQUENCER PINS
* start is seen at the rising edges of 3, 87 and 171 us; tm is high for the third, whose
* run ends 130 cycles later
vstart start_source 0 pwl(0 0 2.3u 0 2.301u {vdd} 3.3u {vdd} 3.301u 0
+ 86.3u 0 86.301u {vdd} 87.3u {vdd} 87.301u 0 170.3u 0 170.301u {vdd} 171.3u {vdd} 171.301u 0)
rstart start_source start 1k
vshort short_source 0 {vdd}
rshort short_source short 1k
vtm tm_source 0 pwl(0 0 168u 0 168.001u {vdd})
rtm tm_source tm 1k

.option klu
.control
save v(vdd) v(done) v(u0) v(u1) v(u2) v(u3) v(u4) v(u5) v(u6) v(u7) v(u8) v(u9) v(u10) v(u11)
save v(l0) v(l1) v(l2) v(l3) v(l4) v(l5) v(xdut.outp) v(xdut.outn)
save v(xdut.p2d) v(xdut.inen_i) v(xdut.dac1en_i) v(xdut.dac2en_i) v(xdut.rst_i) v(xdut.d)
tran 20n 302.2u
echo "clock_cycles = 302"
rusage trantime

* COUNTS
* read 1.5 us after each run's last falling edge, while done is high
let half = vecmax(v(vdd)) / 2
let at_negative = 85.9e-6
let at_positive = 169.9e-6
let at_count = 301.9e-6
source $ROOT/benches/agree.ctl

* INTEGRATOR OUTPUTS, for the datasheet's plot
wrdata integrator_outputs.txt v(xdut.outp) v(xdut.outn)

* LEVEL AND DECISION EDGES
source $ROOT/benches/edges.ctl
rusage time
.endc
.end
