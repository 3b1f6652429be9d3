# Short DAC1 step at the hot corners: the common mode left by the operating point

The crossings run of 2026-12-21 (schematic cells, extracted integrator) gave a settle
error of 0.082% at ff, 125 C, 1.62 V with low resistors and capacitors. The DAC1 step
reached 178.7 mV by the end of p2 against 266 mV at the other corners, and the output
went on moving by 43 mV through the following cycle. At ss, 125 C, 1.62 V with low
resistors and capacitors the step was 180.1 mV, although the error against its own end
value stayed at 0.0071%. The leak bench read a loop gain of 60.6 and 62.4 dB at a
±150 mV residue there, against 72 to 77 dB at the other corners. The DC gain at the
balanced operating point (ota_ac, 67.3 and 67.9 dB) does not show it.

Attempt 1 (a development run in a scratch tree, not kept): the folding node sat at 0.51 V,
so the NMOS cascodes were the first suspect for the low output side. The folding sinks
and their nbias diode (with the pcas replica's sink) were doubled in width and RN was
shortened from 254 to 204 µm. The folding node came down to 0.41 V and the DC gain stayed
at 67.4 dB, but the step was still 177.4 mV and the settle error 0.088%, so the NMOS
side's headroom is not what limits. The change was not kept.

Attempt 2, the cause: the output common mode at the step. A copy of the settle deck that
printed the outputs found both at 1.448 V at ff, 125 C, 1.62 V, 0.5 us before the step,
and at 1.347 V at ss_hot, one of the four sign-off corners. The switched-capacitor CMFB's
control node cmc has no DC path, so the operating point leaves it near ground (0.03 V at
ss_hot) and the outputs near the supply. From there the loop pulls the outputs back to VCM
in about 8 us, by which time the block decks (settle at 5 us, offset from 4 us, leak from
5 us) have already measured. The circuit itself was never at fault here: the start-up
bench, which ramps the supply, settles at 0.79 V at every corner.

Fix: the decks now start the outputs at VCM and cmc at cmref (0.765 V) by .ic
(benches/fixture.spice, leak.sp and transfer.sp), which leaves the CMFB's coupling
capacitors with the charge of its own refresh. A development run of the settle deck with
this start (through a DC servo, the first form of the fix) gave a step of 265.5 mV and an
error of 0.000038% at ff, 125 C, 1.62 V. A servo on cmc through 1 GH was tried first and
dropped, because at tt the operating point then failed (gmin and source stepping) and fell
back to a transient start with cmc floating again.
