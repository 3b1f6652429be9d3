StrongARM comparator decisions, kickback and current
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.option reltol=1e-4

* SUPPLIES
vdd vdd 0 {vdd}
vddl vddl 0 {vdd}
vss vss 0 0

* INPUTS
* Each step lands 400 ns before the next rising clock edge. The OTA output
* is represented by its closed-loop output resistance in the sampling phase.
vinp sinp 0 pwl
+ 0 0.8005 0.800u 0.8005 0.802u 0.7995 1.800u 0.7995 1.802u 0.5500 2.800u 0.5500
+ 2.802u 0.8005 3.800u 0.8005 3.802u 1.0500 4.800u 1.0500 4.802u 0.7995 5.800u 0.7995
+ 5.802u 0.8005 6.800u 0.8005 6.802u 0.8005 7.800u 0.8005 7.802u 0.7995 8.800u 0.7995
+ 8.802u 0.7995 9.800u 0.7995 9.802u 0.7005 10.800u 0.7005 10.802u 0.6995 11.800u 0.6995
+ 11.802u 0.9005 12.800u 0.9005 12.802u 0.8995
vinn sinn 0 pwl
+ 0 0.7995 0.800u 0.7995 0.802u 0.8005 1.800u 0.8005 1.802u 1.0500 2.800u 1.0500
+ 2.802u 0.7995 3.800u 0.7995 3.802u 0.5500 4.800u 0.5500 4.802u 0.8005 5.800u 0.8005
+ 5.802u 0.7995 6.800u 0.7995 6.802u 0.7995 7.800u 0.7995 7.802u 0.8005 8.800u 0.8005
+ 8.802u 0.8005 9.800u 0.8005 9.802u 0.6995 10.800u 0.6995 10.802u 0.7005 11.800u 0.7005
+ 11.802u 0.8995 12.800u 0.8995 12.802u 0.9005
rinp sinp inp 5k
rinn sinn inn 5k

* CLOCK
* The clock comes through a buffer as in the channel, where it is a buffered p1.
vclk sclk 0 pulse(0 {vdd} 0.2u 1n 1n 0.5u 1u)
rclk sclk clka 1k
xclk clka vss vss vddl vddl clk sky130_fd_sc_hd__buf_2

* DUT
xdut vdd vss inp inn clk d db comparator

* LOADS
xbufd d vss vss vddl vddl dout sky130_fd_sc_hd__buf_2
xbufdb db vss vss vddl vddl dbout sky130_fd_sc_hd__buf_2

.control
set num_threads=1
save v(vdd) v(clk) v(d) v(db) v(inp) v(inn) v(sinp) v(sinn) i(vdd)
tran 0.1n 14.2u

* DECISIONS
meas tran vsup find v(vdd) at=1u
let vhalf = vsup / 2
compose expect values 1 0 0 1 1 0 1 1 0 0 1 0 1 0
compose small values 1 1 0 1 0 1 1 1 1 1 1 1 1 1
let errors = 0
let tdec = 0
let kick = 0
let kickcm = 0
let vkick = (v(inp) - v(inn)) - (v(sinp) - v(sinn))
let icm = (v(sinp) - v(inp) + v(sinn) - v(inn)) / 2 / 5k
let k = 0
while k < 14
  let r = k + 1
  meas tran tclk when v(clk)=$&vhalf rise=$&r
  let tend = tclk + 400n
  meas tran dfin find v(d) at=$&tend
  meas tran dbfin find v(db) at=$&tend
  let decision = dfin gt vhalf
  if (decision ne expect[k]) or ((dbfin gt vhalf) eq decision)
    let errors = errors + 1
  end
  if small[k] > 0
    let window = (time gt tclk) * (time lt tend)
    let off = window * (abs(v(d) - dfin) gt 0.1 * vsup)
    let tlast = vecmax(time * off) - tclk
    if tlast > tdec
      let tdec = tlast
    end
    let tkick = tclk + 50n
    meas tran kmax max vkick from=$&tclk to=$&tkick
    meas tran kmin min vkick from=$&tclk to=$&tkick
    meas tran qcm integ icm from=$&tclk to=$&tkick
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

* CURRENT
meas tran iavg avg i(vdd) from=0.2u to=14.2u
let idd_ua = -iavg * 1e6
echo "idd_ua = $&idd_ua"
rusage time
.endc
.end
