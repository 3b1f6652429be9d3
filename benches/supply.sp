* cicstep supply current over 20 cycles of step 1
.include spice/cicstep.spice
.include benches/fixture.spice

xdut vdd 0 vinp vinn vrefp vrefn clk p1 inen dac1en dac2en dac2fix dac2pol rst dout cicstep

* INPUT
* +0.3 V differential at the common mode of 0.8 V, through the source's 200 ohm
vinp_source vinp_source 0 0.95
rinp vinp_source vinp 200
vinn_source vinn_source 0 0.65
rinn vinn_source vinn 200

* CLOCK
vclk clk_source 0 pulse(0 {vdd} 1u 1n 1n 499n 1u)
rclk clk_source clk 100

* LEVELS
* The levels move 50 ns into p1, after every p2 switch has opened, as the sequencer's do.
* the comparator closes the loop, so these cycles are step 1 of a conversion
vrst rst_source 0 pwl(0 0 3.05u 0 3.051u {vdd} 4.05u {vdd} 4.051u 0)
rrst rst_source rst 1k
vstep1 step1_source 0 pwl(0 0 4.05u 0 4.051u {vdd})
rinen step1_source inen 1k
rdac1en step1_source dac1en 1k
rdac2en dac2en 0 1k
rdac2fix dac2fix 0 1k
rdac2pol dac2pol 0 1k
xload vdd 0 dout dout_load levelbuf

.option klu
.control
save i(vsupply)
tran 10n 25u 4u
* analysis CPU time, read here because each sourced control file is a circuit of its own
rusage time
source $ROOT/benches/supply.ctl
.endc
.end
