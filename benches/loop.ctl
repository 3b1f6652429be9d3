* loop gain from a series voltage and a shunt current injection, for ota_ac and cmfb_loop
.control
* takes the probe's side voltages vb (the amplifier input) and va (the side driving it)
* and its current ib in the voltage run (plot ac1), and va_shunt, va in the current run
* (the current plot), and writes loop$net with its 0 dB crossing fc$net (the first or the
* last, as crossing says), the phase ph$net there and the margin margin$net. The readings
* are removed at the end, so every network must set its own.
let probe_admittance = ib/vb
let voltage_ratio = -va/vb
let probe_impedance = va_shunt*(1+voltage_ratio)
let loop$net = (voltage_ratio-probe_impedance*probe_admittance)/(1+probe_impedance*probe_admittance)
let loop{$net}db = db(loop$net)
let loop{$net}ph = 180/pi*cph(loop$net)

* CROSSING
* A failed meas keeps the old value of its vector, so both are cleared first.
unlet fc$net
unlet ph$net
meas ac fc$net when loop{$net}db=0 fall=$crossing
meas ac ph$net find loop{$net}ph at=fc$net
* The bias inductors resonate near 3 Hz and add a spurious turn to the continuous phase, so
* the phase is wrapped into (-360, 0]: a loop past -180 degrees still reads a negative margin.
let ph$net = ph$net - 360 * ceil(ph$net / 360)
let margin$net = 180+ph$net

* INPUTS CLEARED
* A let that fails leaves its old value, so the probe readings and the steps taken from
* them are removed here. Otherwise a network whose readings fail would reuse those of the
* network before it.
unlet vb va ib va_shunt probe_admittance voltage_ratio probe_impedance
.endc
