Design review
=============

The plan was reviewed before any circuit was drawn, by reviewers who saw only the
specification, the plan and the locked limits and tried to break it with worked cases.
A second reading of the plan added case S1. Each finding below changed the plan or
was found to be no fault. The last column names the run that now covers it, or says
that the part is not built yet. Its figures come from the schematic, in the CI run of
2026-12-20.

.. list-table::
   :header-rows: 1
   :widths: 4 36 12 28 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The sequencer's levels change on the rising clock edge, which also ends p2. A
       bottom plate that moved while its top plate still sat on the summing node left
       part of that step in Ci, enough to move a short conversion at +0.6 V by 5.7 mV
       and a full conversion at +0.45 V by about 3 mV.
     - blocks conv_short, conv_full and model agreement
     - phasegen held every level in a latch that was transparent only while p1 was
       high. Since the second revision the sequencer itself is clocked by p1, so its
       levels move after p2d has fallen, and the comparator is clocked by p1, so no level
       or decision reaches a switch gate before p2d has fallen.
     - Every channel deck prints edge_margin_ns, the smallest time from p2d falling to
       a level or decision edge at phasegen's inputs: 4.14 to 8.65 ns in conv_short
       over the corners (work-tree run at 19e654c's code), with conv_short and conv_full
       exact at every corner run.
   * - R2
     - The model agreement row had no defined quantum. Qupper is odd and Qlower even,
       so the combined result moves in steps of 2·K·Vr1/N, and one count of Qlower
       turned a one-step difference into two.
     - risks agree_conv
     - One lower-step quantum is 2·K·Vr1/N (3.125 mV at N = 64).
     - Not built yet: the agree bench comes with the model and stays in
       signoff/pending.
   * - R3
     - The sampling-phase network (feedback factor about 0.9) and the reset network
       had no stability evidence, and a folding pole placed for p2 left 20 to 30
       degrees in p1. Resetting across Ci also pulled the summing nodes to 0.8 V and
       starved the tail at ss_cold.
     - stability evidence, ss_cold headroom
     - Reset ties the summing nodes to VCMI and shorts the outputs, so no differential
       loop closes and Ci keeps its common-mode charge. The folding pole is placed for
       the p1 crossover.
     - ota_ac prints pm_sample_deg at every corner (locked row ota_pm_sample, 68.5
       degrees at worst), and cmfb_loop takes the worse phase (84.4 degrees at worst).
   * - R4
     - The settling budget filled 400 ns exactly, assumed a feedback factor of 0.5 and
       left out the non-overlap gap and the p2d lag. A design on that budget took 422
       to 431 ns at ss_hot.
     - blocks settle at ss_hot
     - A closed-loop time constant of 30 ns at both slow corners, timed from the
       falling clock edge, with reltol = 1e-5 in the settle deck.
     - settle at every corner (0.022% at worst, ss_hot), and ota_ac prints ugf_mhz and
       the p2 loop crossover (10.2 MHz at worst, a time constant of 16 ns).
   * - R5
     - At 3σ = 8.3 mV the 30-sample estimate's own spread (about 13% on sigma) could
       fail the offset row for good, and the handover and step-2 cycles add 273/256
       more offset charge than an 8-cycle drift shows.
     - risks offset
     - OTA offset sigma of 0.85 mV, and the offset deck scales the drift by 273/256.
     - offset, 30 samples at tt: mean ± 3σ from -4.5 to 6.0 mV. The kit's LVT PMOS
       matches worse than the plan assumed, so the input pair carries about 1.5 pF.
   * - R6
     - The CPU table left out the planted faults and the drawn integrator, which took
       a CI run past its 30-minute aim.
     - risks the CI time aim
     - The faults are aimed at short benches, agreement runs ±0.6 V only, and the
       first channel deck measures the CPU time per clock cycle.
     - Each channel deck prints cpu_s_per_cycle (3.4 to 4.7 s at tt on conv_short,
       depending on the load), and a whole signoff run took 28 to 35 minutes on eight
       cores, over the 30-minute aim. doc/notes/channel-cpu-per-cycle.md records the
       cost a cycle of that time.
   * - R7
     - The offset row was read as running at every corner.
     - none
     - The lock names corners = ["tt"] for it.
     - offset
   * - R8
     - The INL row needs the slowest corner's offset, but the offset bench runs at tt.
     - minor
     - The INL bench takes the corner's systematic offset from its own block run and
       adds the specification's 10 mV mismatch allowance.
     - Not built yet: the inl bench comes with the model and stays in
       signoff/pending.
   * - S1
     - No row checks the drawn array's Cin/Cr1 ratio. One femtofarad more routing
       across Cr1 than across Cin makes the DAC1 charge 1% high, so a conversion at
       0.6 V reads about 6 mV low, while DRC and LVS pass and every schematic bench
       still sees an exact ratio. The settle deck compares a step with its own final
       value and cannot see it.
     - would let a layout gain error ship
     - The extracted integrator's row is the Cin/Cr1 charge-ratio error, from one input
       and one DAC1 transfer with the schematic OTA at every corner, held within the
       conv_short error budget, and its bench prints the extracted K.
     - Row charge_ratio of signoff/integrator.toml on the extracted array: -0.003 to
       -0.002 mV at every corner, with the one-p2 K from 0.1229 to 0.1233 (clean-clone CI
       run of 2026-12-21).

Review of the first circuit
---------------------------

A reading of the first circuit's netlists and decks, with two runs at ss_cold and ff_cold,
found the cases below. Each is fixed, and the last column names the run that covers it.
Figures come from the schematic cells with the extracted integrator, in the clean-clone CI
run of 2026-12-21 at commit 9ec29f0, unless a row names another run.

.. list-table::
   :header-rows: 1
   :widths: 4 36 12 28 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - The start-up bench held cmc at cmref through 1 MΩ and shorted the outputs with
       1 kΩ, neither of which exists in the channel. At ff_cold the 4.5 µs figure was an
       output common mode creeping to 1.74 V, and elsewhere it read 0. Rebuilt on the
       channel's own bias, OTA, CMFB and integrator with their phases running, the bench
       then showed 24 µs at ss_cold after a 1 µs ramp: the floating summing nodes started far
       from VCMI and only found it through the top-plate charge sharing, about 13% a
       cycle, while the OTA starved.
     - blocked startup at ss_cold
     - The sequencer holds rst while idle and through power-on reset, so the summing nodes
       sit on VCMI from power-up. The bench times the later of the bias current, the OTA
       current and the output common mode reaching 1% of final, from a 100 µs and a 1 µs
       ramp, and reports the slower.
     - startup at every corner: 8 to 9 µs. The old bench read 0 to 4.5 µs.
   * - C2
     - The conversion inputs sit on code centres, so any analog error under half a step
       read 0.
     - hid the margin of conv_short, conv_full and supply_step
     - conv_short, conv_full and supply_step print the residue-corrected result
       ((Qupper + K·Qlower)·Vr1 + 3·(outn − outp))/N, with the outputs read at the end of
       the last p2, and its error. K is the nominal 0.125 there, so a K of 0.121 adds
       about 0.37 mV at Qlower = ±8.
     - conv_short, conv_full and supply_step at their corners: residue-corrected errors
       of 1.69 to 1.77 mV (conv_short), 0.21 mV (conv_full), and shifts of 0.05 to 2.10 mV
       (supply_step, K term included)
   * - C3
     - The leak note counted the never-reset gate capacitance Cp and gave 1.4e-3 (case P2
       of the plan's review).
     - would have spent most of the INL row in the model
     - Note corrected. The leak bench preloads ±150 mV, reads the summing-node error
       against the residue at the end of ten idle p2 of each sign and takes
       (C_switched/Ci)·slope. The decay itself lies below the transient's charge
       accuracy (doc/notes/leak-below-transient-accuracy.md).
     - project row leak at every corner: 124 to 158 ppm a cycle, loop gain 74.0 to 76.1 dB
   * - C4
     - A disabled input bank followed the pins, so a multiplexer step during step 2, the
       test mode or idle counted as charge. This is case P1 of the plan's own review.
     - degraded conv_short, conv_full and the test mode
     - ins = p1d·inen_l and inx = p2d·inen_l + !inen_l, with ins gated by the delayed
       p1 so that it cannot race the latch. conv_short changes its input inside step 2
       of the conversion before.
     - phasegen bank_wrong_states = 0 at every corner (row bank_isolation), conv_short at
       every corner: exact codes, edge margin 4.0 to 6.6 ns
   * - C5
     - settle took its final value after a 2 µs hold, so the 0.022% at ss_hot was drift.
     - misread settle
     - The error is judged from 400 ns after the falling clock edge to the end of a real
       p2, against the value there, and the drift of a following held p2 is printed
       apart (hold_drift_pct_per_us).
     - settle at every corner: 0.000038 to 0.0049%, hold drift printed
   * - C6
     - ota_bias drew res_high_po at W = 1 µm, which the kit does not draw.
     - blocked layout
     - The kit's res_high_po_1p41 with L scaled to the same tt resistance
       (doc/notes/bias-resistor-width.md).
     - ota_ac and startup at every corner
   * - C7
     - supply_step stepped VDD to 2.08 V at ff_cold, and ota_ac and cmfb_loop took the
       phase from cph through the bias inductors' resonance near 3 Hz.
     - out-of-range bench, fragile phase
     - supply_step steps down from the high supply. Each phase is wrapped into
       (−360, 0] before the margin is taken, so a loop past −180 degrees still reads a
       negative margin (a wrap into (−180, 180] would read it as a large positive one).
     - supply_step and ota_ac at every corner
   * - C8
     - ota_ac and cmfb_loop retyped the integrator's capacitor network.
     - loop-gain proof blind to the drawn array
     - Both instantiate the integrator cell with its switches held in each phase. The
       0 Ω links to the OTA gates then gave a wrong operating point, and were removed
       (doc/notes/zero-ohm-probe-resistors.md).
     - ota_ac and cmfb_loop at every corner: phase margins of 72.5 degrees (p1) and 78.1
       degrees (p2) at worst, common-mode loop 84.8 degrees
   * - C9
     - The six sheets were written by a program, with no wire.
     - schematics not a usable source
     - Every sheet is drawn in xschem and edited as the source, phasegen from the kit's
       sky130_fd_sc_hd cells. The netlists of ota, cmfb and comparator gave the same sorted
       device list as before the redraw. ota_bias differed only in its resistors, and the
       integrator only in the estimated wire loads that the extraction replaces.
     - make netlist, and every bench
   * - C10
     - spice/sequencer.spice named the Icarus shim by an absolute path.
     - machine path in the product
     - simulation="ivlng".
     - every channel bench
   * - C11
     - The crossings run gave 65.4 dB of OTA gain at ff, 125 C, 1.62 V and 63.4 dB at ss,
       125 C, 1.62 V with low resistors and capacitors: the NMOS cascodes had 50 mV above
       Vdsat.
     - OTA gain under 66 dB inside the specification's ranges
     - NMOS cascodes and their replica MN5 at 8/1 µm
       (doc/notes/cascode-headroom-hot-low-supply.md).
     - project row ota_gain_hot_low, make crossings (doc/crossings.rst)
   * - C12
     - At the default tolerance the mismatch deck read a 0.55% Cin/Cr1 error and an 8 mV
       comparator offset on the nominal circuit, both numerical.
     - false figures
     - The mismatch and comparator offset decks run at reltol = 1e-6, where the nominal
       circuit gives 0.0007% and 0.1 mV.
     - mismatch and comparator_offset, 30 samples at tt: K σ = 0.14%, comparator offset
       σ = 12.4 mV (project rows k_spread and comparator_offset)
   * - C13
     - With a 100 ns maximum step the test-mode deck showed the comparator's SR latch
       flipping before p2d fell and before the comparator was clocked, with nothing
       driving it.
     - false DAC action in a bench
     - The channel decks keep ngspice's default maximum step
       (doc/notes/latch-flip-on-long-steps.md).
     - every channel deck prints edge_margin_ns: 3.66 ns at worst
   * - C14
     - The decks started from an operating point that leaves the CMFB's cmc near ground
       and the outputs near the supply (1.35 V at ss_hot, 1.45 V at ff, 125 C, 1.62 V),
       and the loop needs about 8 µs to recover. settle stepped at 5 µs, so its ss_hot
       figure and the crossing's short DAC1 step (178.7 of 266 mV) measured an OTA near
       its rail, as did the leak and offset decks.
     - false figures at the hot corners
     - The decks start the outputs at VCM and cmc at cmref by .ic
       (doc/notes/common-mode-at-operating-point.md).
     - settle and leak at every corner, and their crossings rerun (doc/crossings.rst)

Review of the cheaper channel
-----------------------------

The second revision of the plan (a phase generator without latches, the sequencer on p1
and one short-conversion bench) went through the same review, as rows R11 to R15 of the
plan's review. The rows below are the ones this revision builds. R9, R10 and R12 belong to
the third step, which is not built yet. Figures come from the schematic cells with the
extracted integrator, in the clean-clone CI run of 2026-12-21 at commit a59d118 on eight
cores, unless a row names another run.

.. list-table::
   :header-rows: 1
   :widths: 4 36 12 28 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R11
     - Removing the latches alone leaves the whole run near 185 CPU-minutes, past the
       cut-off on a machine of two cores.
     - serious: CI cannot land on 2 cores
     - phasegen hand-sized without kit cells or latches (103 transistors against 182),
       levelbuf drivers instead of kit buffers, so no channel deck includes the
       standard-cell library, and conv_short and agree merged into one bench of 386
       cycles a corner instead of 556.
     - the whole ``.ci/run`` of a59d118 beside main at d69252b on one machine
       (doc/cpu_time.md): 57.7 against 80.2 CPU-minutes pinned to two cores (29.7 minutes of wall
       time, inside CI's 120) and 55.7 against 77.5 on eight cores (8.3 minutes). The
       ratio of 0.72 misses the target of 0.60 and stands in signoff/pending as
       channel_cpu (doc/notes/channel-cpu-per-cycle.md).
   * - R13
     - With the sequencer on p1, the host's inputs are taken 6 to 14 ns after clk, so a
       host changing start near clk's rising edge starts a run a cycle later at one
       corner than at another.
     - minor
     - The inputs are specified against p1's rising edge and changed on clk's falling
       edge. The flow declares p1 as the sequencer's clock with 4 to 14 ns of source
       latency behind a virtual clk (p1 rises 4.9 to 13.6 ns after clk in the phasegen
       bench).
     - logic bench (0 failures, inputs driven on clk's falling edge) and the flow (setup
       285.21 ns, hold 0.269 ns, 0 violations)
   * - R14
     - The plan called the reset switches p1 switches.
     - minor
     - Wording corrected. rsw and rswb follow rst through phasegen's own inverter pair in
       both phases.
     - the phasegen bench's level margin includes the rsw edges (6.34 ns at worst,
       ff_cold)
   * - R15
     - inen moves about 1 ns after p1 rises and p1d 2 to 3 ns after it, under 1 ns of
       margin at ff_cold, and a late fall of inen at the handover would sample the input
       once more.
     - serious if the margin closes
     - ins opens on p1d's rise, which two 0.42/8 LVT NMOS in series keep slow, so the
       bank connects only after the sequencer's levels have settled. The phasegen bench
       drives the levels from flops clocked by p1 with the sequencer's own 1 ns delay,
       through levelbuf, and prints the lead of inen over p1d.
     - phasegen at every corner (inen lead 1.49 ns at ff_cold, 4.03 to 9.04 ns at the
       others, 0 wrong bank states) and at the crossings (1.47 ns at worst, doc/crossings.rst);
       conv_short exact at every corner

Review of the figures
---------------------

A reading of the landed channel found rows whose figures did not show what the circuit
does, as rows L1 to L3 of the plan's review, and a build and a README that buried the
result. The rows below hold the repairs. Figures come from the clean-clone CI run named in
each row (schematic cells, drawn integrator extracted), unless a row names another run.

.. list-table::
   :header-rows: 1
   :widths: 4 36 12 28 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - The leak bench preloaded ±0.15 V at the output while a conversion swings to ±0.5 V,
       and the model's leak was a constant taken where the OTA is most linear. The clip and
       other model parameters were defaults.
     - minor for the INL margin, serious for the model
     - The leak bench preloads three residues of each sign up to 0.5 V and fits a + b·y².
       The leak row takes it at the largest residue, and the model takes a and b. The clip
       comes from a DC sweep of the OTA (ota_dc), and the remaining parameters are stated
       as design values in doc/verification.md (doc/notes/leak-at-swing.md).
     - leak at every corner and inl at both slow corners in the clean-clone CI run at
       0c6c36c: 132, 142, 295 and 137 ppm at 0.5 V (tt, ss_cold, ss_hot, ff_cold) against
       123 to 153 ppm at 0.15 V before, inl 0.275 and 0.221 mV as before
       (doc/notes/leak-at-swing.md). At the hot crossings the leak at the swing is 826 to
       1872 ppm and the model's clip cuts at 0.41 V, both open in signoff/pending
       (doc/crossings.rst)
   * - L2
     - The code rows of conv_short, conv_full and supply_step read 0 for any error under
       half a step, because their inputs lie on code centres.
     - serious: rows that cannot show their margin
     - Project rows conv_short_residue (5 mV, every corner), conv_full_residue (2 mV, tt)
       and supply_step_residue (2 mV, stretch) on the residue-corrected figures, beside the
       code rows in the README and the datasheet.
     - conv_short_residue 1.59 to 2.06 mV, conv_full_residue 0.26 mV and
       supply_step_residue 0.11 to 0.22 mV in the clean-clone CI run at 0c6c36c
   * - L3
     - Every bench ran at 0.8 V input common mode, against the datasheet's 0.7 to 0.9 V, and
       the input and reference loading was missing.
     - serious for a user
     - Short conversions of ±0.7 V at 0.7 and 0.9 V input common mode at ss_cold and
       ff_cold in ``make crossings`` (common_mode_low, common_mode_high), and a loading deck
       behind the datasheet's loading table. The input switches needed no change.
     - ``make crossings`` benches on 2026-12-22 at 70e0eca: exact codes in all eight
       conversions and residue-corrected errors within 2.1 mV (doc/crossings.rst), and the
       loading deck at the four corners at 6571ab1 (datasheet, Loading)
   * - build
     - ``make`` on a clean clone printed 7,259 lines of tool output before its first
       conversion line.
     - minor
     - Each build step runs through tools/step.sh, prints one line, keeps its tool's log
       under build/log and shows the log's last 200 lines only when the step fails.
     - the clean-clone CI run at 0c6c36c, whose build printed 14 lines; a broken
       schematic, a Magic script error and Verilog syntax errors on a scratch copy each
       stopped make with the tool's log shown
   * - README
     - The README repeated the logic bench, the tester and the CPU record at length.
     - minor
     - The README holds the design, its block diagram, the results with the
       residue-corrected rows, the two commands, the tools and the map of the repository.
       The model, the logic benches, the flow and the production test moved to
       doc/verification.md, and the CPU record to doc/cpu_time.md.
     - the README at this commit, 10 kB against 25 kB
   * - range
     - The agreement rows compare the model and the transistors at ±0.6 V only.
     - serious for a model that claims the whole range
     - ``make range``, outside CI, converts 17 inputs over ±0.7 V off the code centres at
       tt on transistors and on the model with the block parameters of the same corner, and
       doc/range.rst records both with their difference.
     - ``make range`` on 2026-12-22 at ddc1438: 16 inputs within one quantum, and
       -0.6871 V beyond it (1.125 quanta in the codes, 0.44 residue-corrected), listed in
       signoff/pending as range_model_agreement
   * - docs
     - The documents called the stretch INL met over ±20% of K, and gave the one-p2 K as
       the counted K.
     - misleading
     - The datasheet and README name the three K values and the lower whole-cycle K.
     - inl_stretch_between_k in signoff/pending

Checked and found sound
-----------------------

- After step 1 the state lies in [Vin - Vr1, Vin + Vr1) and the output within
  ±0.25 V a side. After the handover cycle the residue lies in [-Vr1, Vr1), so step 2
  converges whenever K is above 1/16 (10 of 16 cycles with K 20% low).
- Parities, the result bound of ±K·Vr1/N, and the widths of upper, lower and result.
- The test mode cancels the offset charge, and its count lies within -2.25 to +1.75
  of L·K.
- An integrator leak of 4.0e-4 at 66 dB gives about 0.16 mV of INL.
- Noise averaged over a conversion is about 45 µV rms against 225 µV of
  quantization noise. This is an estimate from .noise, because ngspice has no
  periodic noise analysis.
- LVT transmission gates conduct at 0.8 V at ss_cold with body effect, the comparator
  regenerates in time, and the supply current budget is 0.19 mA.
