phasegen timing: non-overlap gaps, level-to-switch margin and supply current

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
* Each level leaves a flop clocked by p1, 1 ns after p1 rises as from the sequencer's
* d_cosim, and reaches phasegen through a levelbuf as in the channel.
vrst prst 0 pwl(0 {vdd} 1.7u {vdd} 1.701u 0 4.7u 0 4.701u {vdd})
vinen pinen 0 pwl(0 0 1.7u 0 1.701u {vdd} 3.7u {vdd} 3.701u 0)
vdac1en pdac1en 0 pwl(0 0 1.7u 0 1.701u {vdd} 3.7u {vdd} 3.701u 0)
vdac2en pdac2en 0 pwl(0 0 2.7u 0 2.701u {vdd})
vdac2fix pdac2fix 0 pwl(0 0 2.7u 0 2.701u {vdd} 4.7u {vdd} 4.701u 0)
vdac2pol pdac2pol 0 pwl(0 0 2.7u 0 2.701u {vdd} 3.7u {vdd} 3.701u 0)
ain [p1 prst pinen pdac1en pdac2en pdac2fix pdac2pol]
+ [p1_d prst_d pinen_d pdac1en_d pdac2en_d pdac2fix_d pdac2pol_d] level_in
.model level_in adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p)
aflop_rst prst_d p1_d NULL NULL frst NULL level_flop
aflop_inen pinen_d p1_d NULL NULL finen NULL level_flop
aflop_dac1en pdac1en_d p1_d NULL NULL fdac1en NULL level_flop
aflop_dac2en pdac2en_d p1_d NULL NULL fdac2en NULL level_flop
aflop_dac2fix pdac2fix_d p1_d NULL NULL fdac2fix NULL level_flop
aflop_dac2pol pdac2pol_d p1_d NULL NULL fdac2pol NULL level_flop
.model level_flop d_dff(clk_delay=1n set_delay=1n reset_delay=1n ic=0)
aout [frst finen fdac1en fdac2en fdac2fix fdac2pol] [lrst linen ldac1en ldac2en ldac2fix ldac2pol] level_out
.model level_out dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=200p t_fall=200p)

* d follows the comparator, which fires early in p1
vd ld 0 pwl(0 0 2.02u 0 2.0203u {vdd} 3.02u {vdd} 3.0203u 0 4.02u 0 4.0203u {vdd})
vdb ldb 0 pwl(0 {vdd} 2.02u {vdd} 2.0203u 0 3.02u 0 3.0203u {vdd} 4.02u {vdd} 4.0203u 0)

xbrst vdd vss lrst rst levelbuf
xbinen vdd vss linen inen levelbuf
xbdac1en vdd vss ldac1en dac1en levelbuf
xbdac2en vdd vss ldac2en dac2en levelbuf
xbdac2fix vdd vss ldac2fix dac2fix levelbuf
xbdac2pol vdd vss ldac2pol dac2pol levelbuf
xbd vdd vss ld d levelbuf
xbdb vdd vss ldb db levelbuf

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
* At the default trtol one step can cross a whole level edge and hide a glitch
* of the switch gates, so the error control is tightened.
option trtol=1
save vdd p1 p2 p1d p2d ins inx r1c r1h r1l r2c r2h r2l rsw inen i(vpg)
tran 1n 6.05u
* analysis CPU time, read here because each sourced control file is a circuit of its own
rusage time
source $ROOT/benches/phasegen.ctl
.endc
.end
