phasegen timing: non-overlap gaps, level-to-switch margin and supply current
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* SUPPLIES
vdd vdd 0 {vdd}
vpg vddpg 0 {vdd}
vss vss 0 0

* ANALOG LEVELS AT THE INTEGRATOR
vinp vinp 0 0.9
vinn vinn 0 0.7
vrefp vrefp 0 1.2
vrefn vrefn 0 0.4
vcm vcm 0 0.8
vcmi vcmi 0 0.5
rsump sump vcmi 100k
rsumn sumn vcmi 100k
routp outp vcm 2k
routn outn vcm 2k

* CLOCK
* 1 MHz, rising at every whole microsecond, through the source impedance
vclk clksrc 0 pulse(0 {vdd} 1u 2n 2n 498n 1u)
rclk clksrc clk 500

* SEQUENCER LEVELS AND COMPARATOR DECISION
* Levels change 0.5 ns after the rising clock edge, as from the sequencer flops.
vrst lrst 0 pwl(0 {vdd} 2.0005u {vdd} 2.0008u 0 5.0005u 0 5.0008u {vdd})
vinen linen 0 pwl(0 0 2.0005u 0 2.0008u {vdd} 4.0005u {vdd} 4.0008u 0)
vdac1en ldac1en 0 pwl(0 0 2.0005u 0 2.0008u {vdd} 4.0005u {vdd} 4.0008u 0)
vdac2en ldac2en 0 pwl(0 0 3.0005u 0 3.0008u {vdd})
vdac2fix ldac2fix 0 pwl(0 0 3.0005u 0 3.0008u {vdd} 5.0005u {vdd} 5.0008u 0)
vdac2pol ldac2pol 0 pwl(0 0 3.0005u 0 3.0008u {vdd} 4.0005u {vdd} 4.0008u 0)
* d follows the comparator, which fires early in p1
vd ld 0 pwl(0 0 2.02u 0 2.0203u {vdd} 3.02u {vdd} 3.0203u 0 4.02u 0 4.0203u {vdd})
vdb ldb 0 pwl(0 {vdd} 2.02u {vdd} 2.0203u 0 3.02u 0 3.0203u {vdd} 4.02u {vdd} 4.0203u 0)

xbrst lrst vss vss vdd vdd rst sky130_fd_sc_hd__buf_2
xbinen linen vss vss vdd vdd inen sky130_fd_sc_hd__buf_2
xbdac1en ldac1en vss vss vdd vdd dac1en sky130_fd_sc_hd__buf_2
xbdac2en ldac2en vss vss vdd vdd dac2en sky130_fd_sc_hd__buf_2
xbdac2fix ldac2fix vss vss vdd vdd dac2fix sky130_fd_sc_hd__buf_2
xbdac2pol ldac2pol vss vss vdd vdd dac2pol sky130_fd_sc_hd__buf_2
xbd ld vss vss vdd vdd d sky130_fd_sc_hd__buf_2
xbdb ldb vss vss vdd vdd db sky130_fd_sc_hd__buf_2

* DEVICE UNDER TEST
xdut vddpg vss clk d db inen dac1en dac2en dac2fix dac2pol rst p1 p1b p2 p2b p1d p2d
+ ins insb inx inxb r1c r1cb r1h r1hb r1l r1lb r2c r2cb r2h r2hb r2l r2lb rsw rswb cclk phasegen

* LOADS
xint vdd vss vinp vinn vrefp vrefn vcm vcmi sump sumn outp outn p1 p1b p2 p2b
+ ins insb inx inxb r1c r1cb r1h r1hb r1l r1lb r2c r2cb r2h r2hb r2l r2lb rsw rswb integrator
* Estimated CMFB switch gates on the phases and the comparator clock input, with wire.
cl_p1 p1 0 20f
cl_p1b p1b 0 20f
cl_p2 p2 0 20f
cl_p2b p2b 0 20f
cl_cclk cclk 0 25f

.control
set num_threads=1
* At the default trtol the step crosses a whole latch opening in 1 ns and hides
* any glitch there, so the error control is tightened.
option trtol=1
save vdd p1 p2 p1d p2d ins inx r1c r1h r1l r2c r2h r2l rsw xdut.inen_l i(vpg)
tran 1n 6.05u
* analysis CPU time, read here because each sourced control file is a circuit of its own
rusage time
source $ROOT/benches/phasegen.ctl
.endc
.end
