* cicstep short conversions (N = 64, M = 16) of 0, +0.6 and -0.6 V and the short test mode with the sequencer
.include spice/cicstep.spice
.include spice/sequencer.spice
.include benches/fixture.spice
.include benches/channel.spice

* INPUT
* 0 V, then +0.6 V from 77.3 us and -0.6 V from 161.3 us to the end. Each change lands in
* step 2 of the conversion before, as a multiplexer moves on once step 1 and the handover
* are over.
vinp_source vinp_source 0 pwl(0 0.8 77.3u 0.8 77.301u 1.1 161.3u 1.1 161.301u 0.5)
rinp vinp_source vinp 200
vinn_source vinn_source 0 pwl(0 0.8 77.3u 0.8 77.301u 0.5 161.3u 0.5 161.301u 1.1)
rinn vinn_source vinn 200

* SEQUENCER PINS
* start is seen at the rising edges of 3, 87, 171 and 255 us. Each conversion is done 82
* cycles later, and the test mode, with tm high for the fourth run, 130 cycles later.
vstart start_source 0 pwl(0 0 2.3u 0 2.301u {vdd} 3.3u {vdd} 3.301u 0
+ 86.3u 0 86.301u {vdd} 87.3u {vdd} 87.301u 0 170.3u 0 170.301u {vdd} 171.3u {vdd} 171.301u 0
+ 254.3u 0 254.301u {vdd} 255.3u {vdd} 255.301u 0)
rstart start_source start 1k
vshort short_source 0 {vdd}
rshort short_source short 1k
vtm tm_source 0 pwl(0 0 252u 0 252.001u {vdd})
rtm tm_source tm 1k

.option klu
.control
save v(vdd) v(done) v(u0) v(u1) v(u2) v(u3) v(u4) v(u5) v(u6) v(u7) v(u8) v(u9) v(u10) v(u11)
save v(l0) v(l1) v(l2) v(l3) v(l4) v(l5) v(xdut.outp) v(xdut.outn)
save v(xdut.p2d) v(xdut.inen_i) v(xdut.dac1en_i) v(xdut.dac2en_i) v(xdut.rst_i) v(xdut.d)
tran 20n 386.2u
echo "clock_cycles = 386"
rusage trantime

* COUNTS
* read 1.5 us after each run's last falling edge, while done is high
let half = vecmax(v(vdd)) / 2
let cycles = 64
let complete = 1
let reading = 0
while reading < 3
  let at = 85.9e-6 + reading * 84e-6
  source $ROOT/benches/counts.ctl
  echo "upper_$&reading = $&upper"
  echo "lower_$&reading = $&lower"
  let residue_at = 84.99e-6 + reading * 84e-6
  source $ROOT/benches/residue.ctl
  source $ROOT/benches/conversion.ctl
  let estimate_$&reading = estimate
  let corrected_$&reading = corrected
  let reading = reading + 1
end

* A let that fails leaves its old value, so the last conversion's reading time is cleared
* before the test mode's is set.
unlet at
let at = 385.9e-6
source $ROOT/benches/counts.ctl
let count = upper
let count_done = 0
let count_done = done_level gt half

* RESULTS
source $ROOT/benches/conv_short.ctl

* INTEGRATOR OUTPUTS, for the datasheet's plot
wrdata integrator_outputs.txt v(xdut.outp) v(xdut.outn)

* LEVEL AND DECISION EDGES
source $ROOT/benches/edges.ctl
rusage time
.endc
.end
