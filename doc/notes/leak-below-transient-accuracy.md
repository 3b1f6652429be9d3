# Residue decay below the transient's charge accuracy

The first leak bench preloaded a residue of ±150 mV, let it idle for 20 cycles and took the
decay from the two end values. The expected decay is about 1.5e-4 a cycle, 0.45 mV over 20
cycles. The residue moved by ±1 to 3 mV from cycle to cycle at the default step, and
development runs at tt with maximum steps of 2, 1 and 0.5 ns gave 84, 20 and 62 ppm per
cycle, with the offset drift changing sign between them. The figure did not converge.

Cause: every switching edge leaves a small charge error in ngspice's integration, and over
20 cycles these errors are as large as the leak itself.

Fix: the bench reads the summing-node error against the residue at the end of each idle
p2 instead, over ten cycles of each sign, and fits its slope. The switched capacitors take
C_switched times that error from Ci every p2, so the leak is (C_switched/Ci) times the
slope. At tt this gave 150 ppm per cycle and a loop gain of 74.5 dB, beside the OTA's DC
gain of 75.3 dB from ota_ac (signoff sim at tt, schematic integrator, before the NMOS
cascodes were widened). The clean-clone CI run of 2026-12-21 gives 124 to 158 ppm over the
four corners on the extracted integrator.
