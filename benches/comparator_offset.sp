* comparator_offset: input offset of the StrongARM comparator from a slow ramp
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
* A decision at 1 mV goes wrong at the default tolerance.
.option reltol=1e-6

* SUPPLY
vdd vdd 0 {vdd}
vddl vddl 0 {vdd}

* COMPARATOR OFFSET
* The differential input climbs from -45 mV to +45 mV at 3 mV a cycle, from the OTA's
* closed-loop output resistance.
vramp_p ramp_p 0 pwl(0 0.7775 1.6u 0.7775 31.6u 0.8225)
vramp_n ramp_n 0 pwl(0 0.8225 1.6u 0.8225 31.6u 0.7775)
rramp_p ramp_p cinp 5k
rramp_n ramp_n cinn 5k
vclk clk_source 0 pulse(0 {vdd} 2u 1n 1n 0.5u 1u)
rclk clk_source clka 1k
xclk clka 0 0 vddl vddl cclk sky130_fd_sc_hd__buf_2
xcmp vdd 0 cinp cinn cclk d db comparator
xbufd d 0 0 vddl vddl dout sky130_fd_sc_hd__buf_2
xbufdb db 0 0 vddl vddl dbout sky130_fd_sc_hd__buf_2

.option klu
.control
save v(d) v(cinp) v(cinn) v(vdd)
tran 10n 32.2u

* analysis CPU time, read here because each sourced control file is a circuit of its own
rusage time
source $ROOT/benches/comparator_offset.ctl
.endc
.end
