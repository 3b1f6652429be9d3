* decisions, kickback and current for benches/comparator.sp
.control
* reads d and db 400 ns after each rising clock edge against the decisions in vector expect,
* and in the cycles flagged in vector small the decision time, the kickback at inp and inn
* against their sources sinp and sinn, and the charge drawn through the deck's 5 kohm

* DECISIONS
meas tran vsup find v(vdd) at=1u
let vhalf = vsup / 2
let errors = 0
let tdec = 0
let kick = 0
let kickcm = 0
let vkick = (v(inp) - v(inn)) - (v(sinp) - v(sinn))
let icm = (v(sinp) - v(inp) + v(sinn) - v(inn)) / 2 / 5k
let decisions = length(expect)
* A failed meas keeps the old value of its vector, so each cycle clears its readings and
* counts them, and a cycle short of readings withholds the figures of the loop.
let reads = 0
let small_cycles = 0
let small_reads = 0
let k = 0
while k < decisions
  let r = k + 1
  unlet tclk
  unlet dfin
  unlet dbfin
  meas tran tclk when v(clk)=$&vhalf rise=$&r
  let tend = tclk + 400n
  meas tran dfin find v(d) at=$&tend
  meas tran dbfin find v(db) at=$&tend
  let reads = reads + (tclk gt -1e30) * (dfin gt -1e30) * (dbfin gt -1e30)
  let decision = dfin gt vhalf
  if (decision ne expect[k]) or ((dbfin gt vhalf) eq decision)
    let errors = errors + 1
  end
  if small[k] > 0
    let small_cycles = small_cycles + 1
    let window = (time gt tclk) * (time lt tend)
    let off = window * (abs(v(d) - dfin) gt 0.1 * vsup)
    let tlast = vecmax(time * off) - tclk
    if tlast > tdec
      let tdec = tlast
    end
    let tkick = tclk + 50n
    unlet kmax
    unlet kmin
    unlet qcm
    meas tran kmax max vkick from=$&tclk to=$&tkick
    meas tran kmin min vkick from=$&tclk to=$&tkick
    meas tran qcm integ icm from=$&tclk to=$&tkick
    let small_reads = small_reads + (kmax gt -1e30) * (kmin gt -1e30) * (qcm gt -1e30)
    if kmax > kick
      let kick = kmax
    end
    if -kmin > kick
      let kick = -kmin
    end
    if abs(qcm) > kickcm
      let kickcm = abs(qcm)
    end
  end
  let k = k + 1
end
if (reads eq decisions) and (small_reads eq small_cycles)
  let tdec_ns = tdec * 1e9
  echo "tdec_ns = $&tdec_ns"
  echo "errors = $&errors"

  * KICKBACK
  * Differential disturbance at the inputs and common-mode charge drawn through
  * the source resistance in the first 50 ns of each 1 mV decision.
  let kick_mv = kick * 1e3
  let kick_cm_fc = kickcm * 1e15
  echo "kick_mv = $&kick_mv"
  echo "kick_cm_fc = $&kick_cm_fc"
else
  echo "comparator: $&reads of $&decisions decisions read"
end

* CURRENT
meas tran iavg avg i(vdd) from=0.2u to=14.2u
let idd_ua = -iavg * 1e6
* meas clips its window at the end of a short run and still averages, so the current
* stands only when the run reached 14.2 us
let run_end = time[length(time) - 1]
if run_end ge 14.2u
  echo "idd_ua = $&idd_ua"
end
.endc
