* cicstep integrator settling: one full Vr1 step of DAC1 in a real p2, then a p2 held 2 us for the drift
.include spice/cicstep.spice
.include benches/fixture.spice
.option reltol=1e-5

xdut vdd 0 vinp vinn vrefp vrefn clk p1 inen dac1en dac2en dac2fix dac2pol rst dout cicstep

* INPUT
* zero differential input at the common mode of 0.8 V, through the source's 200 ohm
vinp_source vinp_source 0 0.8
rinp vinp_source vinp 200
vinn_source vinn_source 0 0.8
rinn vinn_source vinn 200

* CLOCK
* rising edges every 1 us from 1 us; after the step the clock stays low from 6.5 us to 8.5 us
vclk clk_source 0 pwl(0 0 1u 0 1.001u {vdd} 1.5u {vdd} 1.501u 0 2u 0 2.001u {vdd} 2.5u {vdd} 2.501u 0
+ 3u 0 3.001u {vdd} 3.5u {vdd} 3.501u 0 4u 0 4.001u {vdd} 4.5u {vdd} 4.501u 0
+ 5u 0 5.001u {vdd} 5.5u {vdd} 5.501u 0 6u 0 6.001u {vdd} 6.5u {vdd} 6.501u 0
+ 8.5u 0 8.501u {vdd} 9u {vdd} 9.001u 0)
rclk clk_source clk 100

* LEVELS
* The levels move 50 ns into p1, after every p2 switch has opened, as the sequencer's do.
* reset in the cycle from 4 us, DAC1 alone in the cycle from 5 us, then nothing moves
vrst rst_source 0 pwl(0 0 4.05u 0 4.051u {vdd} 5.05u {vdd} 5.051u 0)
rrst rst_source rst 1k
vdac1en dac1en_source 0 pwl(0 0 5.05u 0 5.051u {vdd} 6.05u {vdd} 6.051u 0)
rdac1en dac1en_source dac1en 1k
rinen inen 0 1k
rdac2en dac2en 0 1k
rdac2fix dac2fix 0 1k
rdac2pol dac2pol 0 1k
xload vdd 0 dout dout_load levelbuf

.option klu
.control
save v(clk) v(xdut.outp) v(xdut.outn)
tran 2n 8.45u 4.9u
* analysis CPU time, read here because each sourced control file is a circuit of its own
rusage time
source $ROOT/benches/settle.ctl
.endc
.end
