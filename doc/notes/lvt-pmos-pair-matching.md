# LVT PMOS input pair far larger than planned

The plan sized the OTA input pair for σ(Vos) = 0.85 mV with about 130 to 170 fF on each
summing node. A 30-sample mismatch run of a 10/4 µm pfet_01v8_lvt pair at 10 µA (a
development deck at tt, not kept in the project) gave σ(ΔVgs) of 2.1 mV, which puts the kit's LVT PMOS matching at about 10 to 15 mV·µm, and worse at long L.

Cause: the plan took a matching coefficient near that of the regular devices.

Fix: a wide, short pair (96/4 µm, 20 µA a side) for the most gm per gate capacitance. The
pair now carries about 1.5 pF of gate capacitance, so the p2 feedback factor is near 0.2
instead of 0.42 to 0.48. In the CI run of 2026-12-20 on the schematic, the loop still
reaches τ ≤ 16 ns at every corner (ota_ac), and the offset bench reads a mean ± 3σ of -4.5
to 6.0 mV.

An earlier version of this note put the integrator leak at (Cin + Cr1 + C2 + Cp)/(A·Ci),
about 1.4e-3. That was wrong. The gate capacitance Cp is never reset, so it scales the
integrator's gain and drops out of the charge balance. The leak per cycle is close to
C_switched/(A·Ci), with C_switched = Cin + Cr1 + C2 (4.75 units against Ci's 6). The leak
bench measures it from the summing-node error of a preloaded residue: 124 ppm per cycle at
tt and 158 ppm at ss_hot, schematic cells with the extracted integrator (clean-clone CI run
of 2026-12-21).
