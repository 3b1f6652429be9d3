* phase timing and input-bank states for benches/phasegen.sp
.control
* reads the phases, the switch gates, the enable at phasegen's input and i(vpg) on the
* clock and levels of the deck: rising clock edges at every whole microsecond, the bank
* enabled in cycles 2 and 3, DAC2 from cycle 3 and reset again from cycle 5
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
let gap_fall = 1e9*min(p2_r - p1d_f, p2d_r - p1d_f)
let gap_rise = 1e9*min(p1_r - p2d_f, p1d_r - p2d_f)
let gap = min(gap_fall, gap_rise)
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

* ENABLE AHEAD OF THE SAMPLING GATE
* inen moves after p1 rises; it must have crossed before p1d rises, when ins may open.
meas tran en_r when v(inen)=vh rise=1 td=1.95u
meas tran en_f when v(inen)=vh fall=1 td=3.95u
meas tran p1d_r2 when v(p1d)=vh rise=1 td=1.95u
let lead = 1e9*min(p1d_r2 - en_r, p1d_r - en_f)

* INPUT BANK STATES
* The bank is enabled in cycles 2 and 3. ins must stay off and inx on while it
* is disabled, and the two never overlap at 10% of the supply.
* Each part of the count has its own vector and the total is taken in one let at the end,
* because a let that fails leaves its old value and would drop that part silently.
let ins_on = v(ins) gt 0.2*vh
let inx_on = v(inx) gt 0.2*vh
let disabled = v(inen) lt vh
let settled = time gt 1.5u
let wrong_enable = nint(mean(ins_on * disabled * settled) * length(time))
let wrong_overlap = nint(mean(ins_on * inx_on * settled) * length(time))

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
let wrong_ins_p1 = (ins_a1 gt vh) + (ins_a2 lt vh) + (ins_a3 lt vh) + (ins_a4 gt vh) + (ins_a5 gt vh)
let wrong_inx_p1 = (inx_a1 lt vh) + (inx_a2 gt vh) + (inx_a3 gt vh) + (inx_a4 lt vh) + (inx_a5 lt vh)
let wrong_ins_p2 = (ins_b1 gt vh) + (ins_b3 gt vh) + (ins_b5 gt vh)
let wrong_inx_p2 = (inx_b1 lt vh) + (inx_b3 lt vh) + (inx_b5 lt vh)

* Glitches add edges. From 1.5 us, ins makes 2 pulses and inx 3 dips, so each
* counts its edges at 10% and at 90% of the supply against those numbers.
let n = length(time)
let late = time[1,n-1] gt 1.5u
let ins_low = v(ins) gt 0.2*vh
let ins_high = v(ins) gt 1.8*vh
let inx_low = v(inx) gt 0.2*vh
let inx_high = v(inx) gt 1.8*vh
let wrong_ins_rise = abs(nint(mean(late * ins_low[1,n-1] * (1 - ins_low[0,n-2])) * (n-1)) - 2)
let wrong_ins_fall = abs(nint(mean(late * ins_high[0,n-2] * (1 - ins_high[1,n-1])) * (n-1)) - 2)
let wrong_inx_rise = abs(nint(mean(late * inx_low[1,n-1] * (1 - inx_low[0,n-2])) * (n-1)) - 3)
let wrong_inx_fall = abs(nint(mean(late * inx_high[0,n-2] * (1 - inx_high[1,n-1])) * (n-1)) - 3)
let wrong_edges = wrong_ins_rise + wrong_ins_fall + wrong_inx_rise + wrong_inx_fall
let wrong = wrong_enable + wrong_overlap + wrong_ins_p1 + wrong_inx_p1 + wrong_ins_p2 + wrong_inx_p2 + wrong_edges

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
echo "inen_lead_ns = $&lead"
echo "edge_ns = $&edge"
* meas clips its window at the end of a short run and still averages, so the current
* stands only when the run reached 6 us
let run_end = time[length(time) - 1]
if run_end ge 6u
  echo "idd_ua = $&idd"
end
.endc
