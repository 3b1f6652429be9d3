* cicstep input offset: zero-input drift of the integrator over 8 cycles
.include spice/cicstep.spice
.include benches/fixture.spice

xdut vdd 0 vinp vinn vrefp vrefn clk p1 inen dac1en dac2en dac2fix dac2pol rst dout cicstep

* INPUT
* zero differential input at the common mode of 0.8 V, through the source's 200 ohm
vinp_source vinp_source 0 0.8
rinp vinp_source vinp 200
vinn_source vinn_source 0 0.8
rinn vinn_source vinn 200

* CLOCK
vclk clk_source 0 pulse(0 {vdd} 1u 1n 1n 499n 1u)
rclk clk_source clk 100

* LEVELS
* The levels move 50 ns into p1, after every p2 switch has opened, as the sequencer's do.
* reset in the cycle from 3 us, then the input bank alone at zero input, as in step 1
vrst rst_source 0 pwl(0 0 3.05u 0 3.051u {vdd} 4.05u {vdd} 4.051u 0)
rrst rst_source rst 1k
vinen inen_source 0 pwl(0 0 4.05u 0 4.051u {vdd})
rinen inen_source inen 1k
rdac1en dac1en 0 1k
rdac2en dac2en 0 1k
rdac2fix dac2fix 0 1k
rdac2pol dac2pol 0 1k
xload vdd 0 dout dout_load levelbuf

.option klu
.control
save v(xdut.outp) v(xdut.outn)
tran 10n 14.45u 4u
* analysis CPU time, read here because each sourced control file is a circuit of its own
rusage time
source $ROOT/benches/offset.ctl
.endc
.end
