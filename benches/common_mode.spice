.include spice/cicstep.spice
.include spice/sequencer.spice
.include benches/fixture.spice
.include benches/channel.spice

* INPUT
* 0 V, then +0.7 V from 77.3 us and -0.7 V from 161.3 us to the end, each side moving by
* 0.35 V about the deck's input_cm. Each change lands in step 2 of the conversion before.
vinp_source vinp_source 0 pwl(0 {input_cm} 77.3u {input_cm} 77.301u {input_cm+0.35}
+ 161.3u {input_cm+0.35} 161.301u {input_cm-0.35})
rinp vinp_source vinp 200
vinn_source vinn_source 0 pwl(0 {input_cm} 77.3u {input_cm} 77.301u {input_cm-0.35}
+ 161.3u {input_cm-0.35} 161.301u {input_cm+0.35})
rinn vinn_source vinn 200

* SEQUENCER PINS
* start is seen at the rising edges of 3, 87 and 171 us, and each conversion is done 82
* cycles later
vstart start_source 0 pwl(0 0 2.3u 0 2.301u {vdd} 3.3u {vdd} 3.301u 0
+ 86.3u 0 86.301u {vdd} 87.3u {vdd} 87.301u 0 170.3u 0 170.301u {vdd} 171.3u {vdd} 171.301u 0)
rstart start_source start 1k
vshort short_source 0 {vdd}
rshort short_source short 1k
rtm tm 0 1k

.option klu
.control
save v(vdd) v(done) v(u0) v(u1) v(u2) v(u3) v(u4) v(u5) v(u6) v(u7) v(u8) v(u9) v(u10) v(u11)
save v(l0) v(l1) v(l2) v(l3) v(l4) v(l5) v(xdut.outp) v(xdut.outn)
save v(xdut.p2d) v(xdut.inen_i) v(xdut.dac1en_i) v(xdut.dac2en_i) v(xdut.rst_i) v(xdut.d)
save v(vinp) v(vinn) v(xdut.xint.binp) v(xdut.xint.binn)
tran 20n 254.2u
echo "clock_cycles = 254"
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

* RESULTS
source $ROOT/benches/common_mode.ctl

* LEVEL AND DECISION EDGES
source $ROOT/benches/edges.ctl
rusage time
.endc
