* Bench drive of the integrator's switch controls and the CMFB phases in place of phasegen,
* for block benches that leave the comparator and the sequencer out. Phases as phasegen gives
* them: p1 from 6 to 500 ns of each 1 us cycle and p2 from 507 ns, the bottom-plate copies
* p1d and p2d 2 ns later on their falling edge. Every line follows the supply through 100 ohm.
* DAC1 and DAC2 stay off, their bottom plates on VCM. Levels rst and inen are 0/1 nodes.
.subckt switch_drive vdd rst inen p1 p1b p2 p2b ins insb inx inxb r1c r1cb r1h r1hb r1l r1lb
+ r2c r2cb r2h r2hb r2l r2lb rsw rswb

* PHASES
vphase1 phase1 0 pulse(0 1 5n 1n 1n 493n 1u)
vphase1d phase1d 0 pulse(0 1 5n 1n 1n 495n 1u)
vphase2 phase2 0 pulse(0 1 506n 1n 1n 492n 1u)
vphase2d phase2d 0 pulse(0 1 506n 1n 1n 494n 1u)

* CONTROL LINES
bp1 p1_s 0 v = v(vdd) * v(phase1)
bp1b p1b_s 0 v = v(vdd) * (1 - v(phase1))
bp2 p2_s 0 v = v(vdd) * v(phase2)
bp2b p2b_s 0 v = v(vdd) * (1 - v(phase2))
bins ins_s 0 v = v(vdd) * v(phase1d) * v(inen)
binsb insb_s 0 v = v(vdd) * (1 - v(phase1d) * v(inen))
binx inx_s 0 v = v(vdd) * (1 - v(inen) * (1 - v(phase2d)))
binxb inxb_s 0 v = v(vdd) * v(inen) * (1 - v(phase2d))
bcenter center_s 0 v = v(vdd) * max(v(phase1d), v(phase2d))
bcenterb centerb_s 0 v = v(vdd) * (1 - max(v(phase1d), v(phase2d)))
brsw rsw_s 0 v = v(vdd) * v(rst)
brswb rswb_s 0 v = v(vdd) * (1 - v(rst))

* SOURCE IMPEDANCE
rp1 p1_s p1 100
rp1b p1b_s p1b 100
rp2 p2_s p2 100
rp2b p2b_s p2b 100
rins ins_s ins 100
rinsb insb_s insb 100
rinx inx_s inx 100
rinxb inxb_s inxb 100
rr1c center_s r1c 100
rr1cb centerb_s r1cb 100
rr2c center_s r2c 100
rr2cb centerb_s r2cb 100
rrsw rsw_s rsw 100
rrswb rswb_s rswb 100

* DAC SWITCHES OFF
rr1h r1h 0 100
rr1hb vdd r1hb 100
rr1l r1l 0 100
rr1lb vdd r1lb 100
rr2h r2h 0 100
rr2hb vdd r2hb 100
rr2l r2l 0 100
rr2lb vdd r2lb 100
.ends

* Switch controls held in one phase of step 1, with D high, for the AC benches: phase=1 holds
* the sampling phase, phase=2 the integrating phase. Each line sits behind 100 ohm.
.subckt held_line line line_bar on=0
vline line_s 0 {on ? vdd : 0}
vline_bar line_bar_s 0 {on ? 0 : vdd}
rline line_s line 100
rline_bar line_bar_s line_bar 100
.ends

.subckt switch_hold p1 p1b p2 p2b ins insb inx inxb r1c r1cb r1h r1hb r1l r1lb
+ r2c r2cb r2h r2hb r2l r2lb rsw rswb phase=2
xp1 p1 p1b held_line on={phase == 1}
xp2 p2 p2b held_line on={phase == 2}
xins ins insb held_line on={phase == 1}
xinx inx inxb held_line on={phase == 2}
xr1c r1c r1cb held_line on={phase == 1}
xr1h r1h r1hb held_line on={phase == 2}
xr1l r1l r1lb held_line on=0
xr2c r2c r2cb held_line on=1
xr2h r2h r2hb held_line on=0
xr2l r2l r2lb held_line on=0
xrsw rsw rswb held_line on=0
.ends
