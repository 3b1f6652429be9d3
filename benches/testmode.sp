* cicstep test mode (L = 128) with the sequencer, beside K from the integrator's capacitors
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include spice/cicstep.spice
.include spice/sequencer.spice
.include benches/fixture.spice
.include benches/channel.spice

* INPUT
* the input bank is off in the test mode; the pins sit at the common mode
vinp_source vinp_source 0 0.8
rinp vinp_source vinp 200
vinn_source vinn_source 0 0.8
rinn vinn_source vinn 200

* SEQUENCER PINS
* start is seen at the rising edge of 3 us, and the run is done 130 cycles later
vstart start_source 0 pwl(0 0 2.3u 0 2.301u {vdd} 3.3u {vdd} 3.301u 0)
rstart start_source start 1k
vshort short_source 0 {vdd}
rshort short_source short 1k
vtm tm_source 0 {vdd}
rtm tm_source tm 1k

* K FROM THE CAPACITORS
* Two more integrators with their switches held: the first passes a 100 mV step on each
* reference pin, VREFP up and VREFN down, through DAC1, the second through DAC2, each into
* summing nodes held at VCMI. The ratio of the differential charges is K, with every
* junction and parasitic of the netlist. The two sides of the drawn array differ by a few
* percent, so a single side would not give the K that the test mode measures.
vk_stepp k_stepp_source 0 pwl(0 1.2 1u 1.2 1.001u 1.3)
rk_stepp k_stepp_source k_stepp 20
vk_stepn k_stepn_source 0 pwl(0 0.4 1u 0.4 1.001u 0.3)
rk_stepn k_stepn_source k_stepn 20
vk_cm k_cm 0 0.8
vk_cmi k_cmi 0 0.5
vk_sum1 k_sum1 0 0.5
vk_sum1n k_sum1n 0 0.5
vk_sum2 k_sum2 0 0.5
vk_sum2n k_sum2n 0 0.5
xk1 vdd 0 k_cm k_cm k_stepp k_stepn k_cm k_cmi k_sum1 k_sum1n k_cm k_cm
+ 0 vdd vdd 0 vdd 0 0 vdd 0 vdd vdd 0 0 vdd vdd 0 0 vdd 0 vdd 0 vdd integrator
xk2 vdd 0 k_cm k_cm k_stepp k_stepn k_cm k_cmi k_sum2 k_sum2n k_cm k_cm
+ 0 vdd vdd 0 vdd 0 0 vdd vdd 0 0 vdd 0 vdd 0 vdd vdd 0 0 vdd 0 vdd integrator

.option klu
.control
save v(vdd) v(done) v(u0) v(u1) v(u2) v(u3) v(u4) v(u5) v(u6) v(u7) v(u8) v(u9) v(u10) v(u11)
save v(l0) v(l1) v(l2) v(l3) v(l4) v(l5)
save i(vk_sum1) i(vk_sum2) i(vk_sum1n) i(vk_sum2n)
save v(xdut.p2d) v(xdut.xphase.inen_l) v(xdut.xphase.dac1en_l) v(xdut.xphase.dac2en_l) v(xdut.xphase.rst_l) v(xdut.d)
tran 10n 134u
rusage trantime
echo "clock_cycles = 134"

* K FROM THE CAPACITORS
meas tran charge_dac1 integ i(vk_sum1) from=0.9u to=1.9u
meas tran charge_dac1n integ i(vk_sum1n) from=0.9u to=1.9u
meas tran charge_dac2 integ i(vk_sum2) from=0.9u to=1.9u
meas tran charge_dac2n integ i(vk_sum2n) from=0.9u to=1.9u
let k_capacitors = (charge_dac2 - charge_dac2n) / (charge_dac1 - charge_dac1n)
echo "k_capacitors = $&k_capacitors"

* COUNT
let half = vecmax(v(vdd)) / 2
let at = 133.9e-6
source $ROOT/benches/counts.ctl
let k_count = upper / 128
let count_expected = 128 * k_capacitors
let count_error = abs(upper - count_expected)
echo "count = $&upper"
echo "k_count = $&k_count"
echo "count_expected = $&count_expected"
if done_level gt half
  echo "count_error = $&count_error"
else
  echo "the test-mode run was not done at its reading"
end

* LEVEL AND DECISION EDGES
source $ROOT/benches/edges.ctl
rusage time
.endc
.end
