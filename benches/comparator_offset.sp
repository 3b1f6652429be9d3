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

* COMPARATOR DECISIONS
* d is read 400 ns after each rising clock edge. The offset is the input midway between
* the last low and the first high decision, each taken at its clock edge.
let half = v(vdd)[0] / 2
let step = 0
let first_high = -1
let flips = 0
let previous = 0
let previous_input = 0
while step < 30
  let edge = 2e-6 + step * 1e-6
  let at = edge + 400e-9
  meas tran level find v(d) at=$&at
  meas tran input_p find v(cinp) at=$&edge
  meas tran input_n find v(cinn) at=$&edge
  let input = input_p - input_n
  let decision = level gt half
  if step > 0
    if decision ne previous
      let flips = flips + 1
    end
  end
  if first_high < 0
    if decision
      let first_high = step
      let comparator_offset_mv = 1000 * (previous_input + input) / 2
    end
  end
  let previous = decision
  let previous_input = input
  let step = step + 1
end
echo "decision_flips = $&flips"
if first_high > 0
  echo "comparator_offset_mv = $&comparator_offset_mv"
else
  echo "the comparator offset lies outside the ramp of -45 to +45 mV"
end
rusage time
.endc
.end
