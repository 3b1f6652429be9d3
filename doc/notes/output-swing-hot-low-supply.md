# Output swing runs out at 125 C and 1.62 V with low-resistance poly

The crossings run of 2026-12-21 (schematic cells, extracted integrator) gave a settle
error of 0.082% at ff, 125 C, 1.62 V with low resistors and capacitors. The DAC1 step
reached 178.7 mV by the end of p2 against 266 mV at the other corners, and the output
went on moving by 43 mV through the following cycle. At ss, 125 C, 1.62 V with low
resistors and capacitors the step was 180.1 mV, although the error against its own end
value stayed at 0.0071%. The leak bench read a loop gain of 60.6 and 62.4 dB at a
±150 mV residue there, against 72 to 77 dB at the other corners.

Cause: the bias current rises with low-resistance poly, and 125 C raises every Vdsat. At
1.62 V the folding node then sits near 0.51 V and the NMOS cascodes need about 0.13 V
more, so an output below about 0.65 V leaves them in triode, which is inside the
±0.25 V a side that the integrator needs. The DC gain at the balanced operating point
(ota_ac, 67.3 and 67.9 dB) does not show it.

Not mended yet. The folding node can only come down if the folding sinks, now 25/8 µm at
a Vdsat of 0.35 V, are made wider with their nbias mirror, so that RN can be lowered.
The case stands in signoff/pending with these figures.
