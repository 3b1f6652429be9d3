# Short DAC1 step at 125 C and 1.62 V with low-resistance poly

The crossings run of 2026-12-21 (schematic cells, extracted integrator) gave a settle
error of 0.082% at ff, 125 C, 1.62 V with low resistors and capacitors. The DAC1 step
reached 178.7 mV by the end of p2 against 266 mV at the other corners, and the output
went on moving by 43 mV through the following cycle. At ss, 125 C, 1.62 V with low
resistors and capacitors the step was 180.1 mV, although the error against its own end
value stayed at 0.0071%. The leak bench read a loop gain of 60.6 and 62.4 dB at a
±150 mV residue there, against 72 to 77 dB at the other corners. The DC gain at the
balanced operating point (ota_ac, 67.3 and 67.9 dB) does not show it.

The cause is not found yet.

Attempt 1 (a development run in a scratch tree, not kept): the folding node sat at 0.51 V,
so the NMOS cascodes were the first suspect for the low output side. The folding sinks
and their nbias diode (with the pcas replica's sink) were doubled in width and RN was
shortened from 254 to 204 µm. The folding node came down to 0.41 V and the DC gain stayed
at 67.4 dB, but the step was still 177.4 mV and the settle error 0.088%, so the NMOS
side's headroom is not what limits. The change was not kept.

Next to look at: the operating points of the output stage and the CMFB through the step at
that corner, and the bottom-plate switches on VREFP at 1.62 V and 125 C.
