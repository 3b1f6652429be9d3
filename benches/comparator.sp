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

* EXPECTED DECISIONS
* one for each rising clock edge, and the 1 mV steps among them
compose expect values 1 0 0 1 1 0 1 1 0 0 1 0 1 0
compose small values 1 1 0 1 0 1 1 1 1 1 1 1 1 1

* analysis CPU time, read here because each sourced control file is a circuit of its own
rusage time
source $ROOT/benches/comparator.ctl
.endc
.end
