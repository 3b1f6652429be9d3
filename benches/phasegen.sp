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
let vh = vecmax(v(vdd))/2

* non-overlap around the falling and the rising clock edge
meas tran p1d_f when v(p1d)=vh fall=1 td=3.45u
meas tran ins_f when v(ins)=vh fall=1 td=3.45u
meas tran p1_f when v(p1)=vh fall=1 td=3.45u
meas tran p2_r when v(p2)=vh rise=1 td=3.45u
meas tran p2d_r when v(p2d)=vh rise=1 td=3.45u
meas tran p2d_f when v(p2d)=vh fall=1 td=3.95u
meas tran p2_f when v(p2)=vh fall=1 td=3.95u
meas tran p1_r when v(p1)=vh rise=1 td=3.95u
meas tran p1d_r when v(p1d)=vh rise=1 td=3.95u
let gap = 1e9*min(p2_r - p1d_f, p2d_r - p1d_f)
let gap = min(gap, 1e9*min(p1_r - p2d_f, p1d_r - p2d_f))
let bp = 1e9*min(min(p1d_f - p1_f, p2d_f - p2_f), ins_f - p1_f)

* level changes reaching the switch gates, from the p2d fall of the same cycle
meas tran t2 when v(p2d)=vh fall=1 td=1.95u
meas tran t3 when v(p2d)=vh fall=1 td=2.95u
meas tran t4 when v(p2d)=vh fall=1 td=3.95u
meas tran t5 when v(p2d)=vh fall=1 td=4.95u
meas tran e_rsw2 when v(rsw)=vh fall=1 td=1.95u
meas tran e_inx2 when v(inx)=vh fall=1 td=1.95u
meas tran e_ins2 when v(ins)=vh rise=1 td=1.95u
meas tran e_r1h2 when v(r1h)=vh rise=1 td=1.95u
meas tran e_r1l3 when v(r1l)=vh rise=1 td=2.95u
meas tran e_r2h3 when v(r2h)=vh rise=1 td=2.95u
* r1c dips in every gap, so only its p2 edge of a disabling cycle counts
meas tran e_r1c4 when v(r1c)=vh rise=1 td=4.4u
meas tran e_r2l4 when v(r2l)=vh rise=1 td=3.95u
meas tran e_inx4 when v(inx)=vh rise=1 td=3.95u
meas tran e_rsw5 when v(rsw)=vh rise=1 td=4.95u
meas tran e_r2h5 when v(r2h)=vh rise=1 td=4.95u
let m2 = min(min(e_rsw2, e_inx2), min(e_ins2, e_r1h2)) - t2
let m3 = min(e_r1l3, e_r2h3) - t3
let m4 = min(min(e_r2l4, e_r1c4), e_inx4) - t4
let m5 = min(e_rsw5, e_r2h5) - t5
let margin = 1e9*min(min(m2, m3), min(m4, m5))

* INPUT BANK STATES
* The bank is enabled in cycles 2 and 3. ins must stay off and inx on while it
* is disabled, and the two never overlap at 10% of the supply.
let ins_on = v(ins) gt 0.2*vh
let inx_on = v(inx) gt 0.2*vh
let disabled = v(xdut.inen_l) lt vh
let settled = time gt 1.5u
let wrong = nint(mean(ins_on * disabled * settled) * length(time))
let wrong = wrong + nint(mean(ins_on * inx_on * settled) * length(time))

* mid-phase states of every cycle
meas tran ins_a1 find v(ins) at=1.25u
meas tran ins_a2 find v(ins) at=2.25u
meas tran ins_a3 find v(ins) at=3.25u
meas tran ins_a4 find v(ins) at=4.25u
meas tran ins_a5 find v(ins) at=5.25u
meas tran inx_a1 find v(inx) at=1.25u
meas tran inx_a2 find v(inx) at=2.25u
meas tran inx_a3 find v(inx) at=3.25u
meas tran inx_a4 find v(inx) at=4.25u
meas tran inx_a5 find v(inx) at=5.25u
meas tran ins_b1 find v(ins) at=1.75u
meas tran ins_b3 find v(ins) at=3.75u
meas tran ins_b5 find v(ins) at=5.75u
meas tran inx_b1 find v(inx) at=1.75u
meas tran inx_b3 find v(inx) at=3.75u
meas tran inx_b5 find v(inx) at=5.75u
let wrong = wrong + (ins_a1 gt vh) + (ins_a2 lt vh) + (ins_a3 lt vh) + (ins_a4 gt vh) + (ins_a5 gt vh)
let wrong = wrong + (inx_a1 lt vh) + (inx_a2 gt vh) + (inx_a3 gt vh) + (inx_a4 lt vh) + (inx_a5 lt vh)
let wrong = wrong + (ins_b1 gt vh) + (ins_b3 gt vh) + (ins_b5 gt vh)
let wrong = wrong + (inx_b1 lt vh) + (inx_b3 lt vh) + (inx_b5 lt vh)

* Glitches add edges. From 1.5 us, ins makes 2 pulses and inx 3 dips, so each
* counts its edges at 10% and at 90% of the supply against those numbers.
let n = length(time)
let late = time[1,n-1] gt 1.5u
let low = v(ins) gt 0.2*vh
let high = v(ins) gt 1.8*vh
let wrong = wrong + abs(nint(mean(late * low[1,n-1] * (1 - low[0,n-2])) * (n-1)) - 2)
let wrong = wrong + abs(nint(mean(late * high[0,n-2] * (1 - high[1,n-1])) * (n-1)) - 2)
let low = v(inx) gt 0.2*vh
let high = v(inx) gt 1.8*vh
let wrong = wrong + abs(nint(mean(late * low[1,n-1] * (1 - low[0,n-2])) * (n-1)) - 3)
let wrong = wrong + abs(nint(mean(late * high[0,n-2] * (1 - high[1,n-1])) * (n-1)) - 3)

* edges at the switch gates
meas tran tr_p1 trig v(p1) val=0.1*vh*2 rise=1 td=3.95u targ v(p1) val=0.9*vh*2 rise=1 td=3.95u
meas tran tr_r1h trig v(r1h) val=0.1*vh*2 rise=1 td=1.95u targ v(r1h) val=0.9*vh*2 rise=1 td=1.95u
meas tran tf_rsw trig v(rsw) val=0.9*vh*2 fall=1 td=1.95u targ v(rsw) val=0.1*vh*2 fall=1 td=1.95u
let edge = 1e9*max(max(tr_p1, tr_r1h), tf_rsw)

meas tran iavg avg i(vpg) from=2u to=6u
let idd = -1e6*iavg

echo "gap_ns = $&gap"
echo "bp_delay_ns = $&bp"
echo "ctl_margin_ns = $&margin"
echo "bank_wrong_states = $&wrong"
echo "edge_ns = $&edge"
echo "idd_ua = $&idd"
rusage time
.endc
.end
