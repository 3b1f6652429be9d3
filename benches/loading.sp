* cicstep loading: input, reference and supply charge a cycle in short conversions of +0.7 and 0 V, and in reset
.include spice/cicstep.spice
.include spice/sequencer.spice
.include benches/fixture.spice
.include benches/channel.spice

* INPUT
* +0.7 V at the common mode of 0.8 V, then 0 V from 77.3 us, in step 2 of the first conversion
vinp_source vinp_source 0 pwl(0 1.15 77.3u 1.15 77.301u 0.8)
rinp vinp_source vinp 200
vinn_source vinn_source 0 pwl(0 0.45 77.3u 0.45 77.301u 0.8)
rinn vinn_source vinn 200

* SEQUENCER PINS
* start is seen at the rising edges of 3 and 87 us, each conversion is done 82 cycles later,
* and the channel then idles in reset to the end
vstart start_source 0 pwl(0 0 2.3u 0 2.301u {vdd} 3.3u {vdd} 3.301u 0
+ 86.3u 0 86.301u {vdd} 87.3u {vdd} 87.301u 0)
rstart start_source start 1k
vshort short_source 0 {vdd}
rshort short_source short 1k
rtm tm 0 1k

.option klu
.control
save v(vdd) v(done) v(u0) v(u1) v(u2) v(u3) v(u4) v(u5) v(u6) v(u7) v(u8) v(u9) v(u10) v(u11)
save v(l0) v(l1) v(l2) v(l3) v(l4) v(l5)
save i(vsupply) i(vinp_source) i(vinn_source) i(vrefp_source) i(vrefn_source)
tran 20n 180u
echo "clock_cycles = 180"
rusage trantime

* COUNTS
let half = vecmax(v(vdd)) / 2
let reading = 0
while reading < 2
  let at = 85.9e-6 + reading * 84e-6
  source $ROOT/benches/counts.ctl
  echo "upper_$&reading = $&upper"
  echo "lower_$&reading = $&lower"
  echo "done_$&reading = $&done_level"
  let reading = reading + 1
end

* CHARGE A CYCLE
source $ROOT/benches/loading.ctl
rusage time
.endc
.end
