Crossings
=========

Each block's shortest bench was run once at the crossings of the specification's ranges,
outside CI, with ``make crossings`` (crossings/crossings.toml adds these corners to the
channel configuration). The run below is the one of 2026-12-21 on the work tree at the
commit that added this record: schematic cells with the extracted integrator, after the
NMOS cascodes were widened. It took 26 CPU-minutes.

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - Supply
     - Temperature
     - Resistors and capacitors
   * - ff_hot_low
     - ff
     - 1.62 V
     - 125 C
     - low
   * - ff_hot_high
     - ff
     - 1.98 V
     - 125 C
     - low
   * - ss_cold_high
     - ss
     - 1.98 V
     - -40 C
     - high
   * - ss_passives_low
     - ss
     - 1.62 V
     - 125 C
     - low (passives against transistors)
   * - ff_passives_high
     - ff
     - 1.98 V
     - -40 C
     - high (passives against transistors)

Results
-------

.. list-table::
   :header-rows: 1

   * - Bench, figure (limit)
     - ff_hot_low
     - ff_hot_high
     - ss_cold_high
     - ss_passives_low
     - ff_passives_high
   * - ota_ac, DC gain (≥ 66 dB)
     - 67.3
     - 72.7
     - 76.7
     - 67.9
     - 75.3
   * - ota_ac, phase margin p2 (≥ 60°)
     - 79.6
     - 79.2
     - 77.7
     - 80.1
     - 77.7
   * - ota_ac, phase margin p1 (≥ 45°)
     - 76.1
     - 75.7
     - 71.7
     - 76.2
     - 72.2
   * - cmfb_loop, worse phase margin (≥ 45°)
     - 92.0
     - 86.7
     - 83.5
     - 107.0
     - 83.3
   * - startup, slower ramp (≤ 20 µs)
     - 11
     - 9
     - 8
     - 11
     - 8
   * - comparator, wrong decisions (0)
     - 0
     - 0
     - 0
     - 0
     - 0
   * - phasegen, gap (≥ 3 ns) and bank states (0)
     - met, 0
     - met, 0
     - met, 0
     - met, 0
     - met, 0
   * - settle, error (≤ 0.05 %), first run
     - **0.082, missed**
     - 0.0042
     - 0
     - 0.0071
     - 0.00011
   * - settle, DAC1 step at the end of p2 (266 mV nominal), first run
     - **178.7**
     - 264.1
     - 266.5
     - **180.1**
     - 266.7
   * - leak, per cycle (≤ 420 ppm) and loop gain at ±150 mV, first run
     - **739, 60.6 dB**
     - 194, 72.2 dB
     - 117, 76.6 dB
     - **601, 62.4 dB**
     - 137, 75.3 dB
   * - settle, error (≤ 0.05 %), rerun
     - 0.000038
     - 0.000038
     - 0.000038
     - 0.000076
     - 0
   * - settle, DAC1 step at the end of p2, rerun
     - 265.5
     - 266.3
     - 266.7
     - 263.2
     - 266.6
   * - leak, per cycle and loop gain at ±150 mV, rerun
     - 382, 66.3 dB
     - 199, 72.0 dB
     - 117, 76.6 dB
     - 400, 65.9 dB
     - 136, 75.3 dB

The reruns of settle and leak were made on the work tree at commit 0b2c112, where the decks
start the output common mode at VCM (see below), with ``signoff sim crossings/crossings.toml``
for each bench and corner.

Phase generator without latches
-------------------------------

After phasegen was redrawn as a hand-sized transistor cell and the sequencer moved to p1,
its bench, startup and comparator were rerun at every crossing on the work tree on
2026-12-21 (commit that adds these rows), with ``signoff sim crossings/crossings.toml``
for each bench and corner. inen lead is the time by which the enable at phasegen's input
crosses ahead of p1d's rise, when ins may open.

.. list-table::
   :header-rows: 1

   * - Bench, figure (limit)
     - ff_hot_low
     - ff_hot_high
     - ss_cold_high
     - ss_passives_low
     - ff_passives_high
   * - phasegen, gap (≥ 3 ns)
     - 8.52
     - 6.21
     - 6.04
     - 11.24
     - 4.00
   * - phasegen, bank states (0)
     - 0
     - 0
     - 0
     - 0
     - 0
   * - phasegen, bottom-plate lag (ns)
     - 1.07
     - 0.81
     - 1.06
     - 1.56
     - 0.61
   * - phasegen, inen lead (ns)
     - 5.87
     - 4.51
     - 2.72
     - 9.04
     - 1.47
   * - startup, slower ramp (≤ 20 µs)
     - 11
     - 9
     - 8
     - 11
     - 8
   * - comparator, wrong decisions (0)
     - 0
     - 0
     - 0
     - 0
     - 0

Input common mode
-----------------

The datasheet gives an input common mode of 0.7 to 0.9 V, and every channel bench of CI
runs at 0.8 V. At 0.9 V with +0.35 V a side the positive pin sits at 1.25 V, where the
input gate's LVT NMOS has 0.37 V of gate drive at ss_cold before its body effect. At
0.7 V with -0.35 V a side the negative pin sits at 0.35 V, where the PMOS has as little.
Two decks run the short conversions of conv_short (N = 64, M = 16) at one common mode
each: 0 V, then +0.7 V and -0.7 V, each input changed in step 2 of the conversion before.
benches/common_mode_low.sp sets 0.7 V and benches/common_mode_high.sp 0.9 V, around the
body in benches/common_mode.spice. Each prints the error of ±0.7 V after the zero-input
result, by the code and residue-corrected, and crossings/crossings.toml holds both
against the 5 mV of the conv_short row at ss_cold and ff_cold. The decks also print how
far each bottom plate of the input bank lies from its pin on average over the last 200 ns
before clk falls, in cycle 33 of step 1.

The runs below were made on 2026-12-22 on the work tree at commit 70e0eca with
``signoff sim crossings/crossings.toml BENCH --corner CORNER``, schematic cells with the
drawn integrator extracted, two runs at a time on two cores with one thread each.

.. list-table::
   :header-rows: 1

   * - Figure (limit)
     - common_mode_low, ss_cold
     - common_mode_low, ff_cold
     - common_mode_high, ss_cold
     - common_mode_high, ff_cold
   * - Input common mode, pins at +0.7 V
     - 0.7 V, 1.05 and 0.35 V
     - 0.7 V, 1.05 and 0.35 V
     - 0.9 V, 1.25 and 0.55 V
     - 0.9 V, 1.25 and 0.55 V
   * - Codes of 0 V, upper and lower
     - -1, 8
     - 1, -8
     - -1, 8
     - 1, -8
   * - Codes of +0.7 V and of -0.7 V
     - 57, -8 and -57, 8
     - 57, -8 and -57, 8
     - 57, -8 and -57, 8
     - 57, -8 and -57, 8
   * - Error at +0.7 and -0.7 V by the code (≤ 5 mV)
     - 0, 0
     - 0, 0
     - 0, 0
     - 0, 0
   * - Zero-input result, residue-corrected (mV)
     - 1.016
     - -1.187
     - 1.052
     - -1.140
   * - Error at +0.7 V, residue-corrected (mV)
     - -1.469
     - 0.471
     - -1.671
     - 0.546
   * - Error at -0.7 V, residue-corrected (mV)
     - -0.467
     - 2.024
     - -0.387
     - 1.842
   * - Larger residue-corrected error (≤ 5 mV)
     - 1.469
     - 2.024
     - 1.671
     - 1.842
   * - Bottom plate against its pin at the end of p1, +0.7 and -0.7 V (µV)
     - 0.006, 0.010
     - 0.005, 0.011
     - 0.020, 0.015
     - 0.015, 0.018
   * - Edge margin (ns)
     - 8.59
     - 4.155
     - 8.598
     - 4.155
   * - CPU a cycle (s), 254 cycles
     - 0.95
     - 1.18
     - 1.06
     - 1.16

Every case holds. The codes are exact at both ends of the range and at both corners, and
the residue-corrected errors stay within 2.1 mV. Most of each residue-corrected error is
the zero-input result taken off, +1.0 mV at ss_cold, where the zero-input conversion ends
in -1 and 8, and -1.2 mV at ff_cold, where it ends in 1 and -8. Between
0.7 and 0.9 V at one corner the residue-corrected figures move by 0.21 mV at most.

At ss_cold the NMOS of the input gate is off at 1.25 V (790 MΩ with 1 mV across it) and
the PMOS off at 0.35 V (890 MΩ), but the other device then has 2.5 and 0.53 kΩ, so one
device samples each end of the range and it is the stronger one there. The gate's highest
resistance, 9.4 kΩ, lies at 0.85 V, close to the 0.8 V that every bench samples, which
makes a time constant under 2 ns with the bank. The bottom plates settle to within 0.02 µV
of their pins on average in every case. The solver rings on these nodes by about 0.11 mV
from one time point to the next, which is why the decks print a mean.
doc/notes/input-gate-at-common-mode-ends.md holds the gate's resistance over the input
range and the ringing.

These four runs and the four loading runs of the datasheet (benches/loading.sp) add
about 32 CPU-minutes to ``make crossings``.

Leak at the conversion's swing
------------------------------

After the leak bench moved to three residues up to 0.5 V (doc/notes/leak-at-swing.md), it
was rerun at every crossing on the work tree on 2026-12-22 at commit 0c6c36c's code, with
``signoff sim crossings/crossings.toml leak --corner CORNER``. The hot crossings miss the
420 ppm of the project's leak row, because the OTA's gain falls towards the swing at
125 C.

.. list-table::
   :header-rows: 1

   * - Figure (limit)
     - ff_hot_low
     - ff_hot_high
     - ss_cold_high
     - ss_passives_low
     - ff_passives_high
   * - leak at the largest residue (≤ 420 ppm)
     - 1340
     - 826
     - 118
     - 1872
     - 138
   * - largest residue (mV)
     - 493
     - 496
     - 501
     - 491
     - 501
   * - a, near zero residue (ppm)
     - 135
     - 16
     - 116
     - 173
     - 136
   * - b (ppm/V²)
     - 4961
     - 3284
     - 7
     - 7057
     - 8
   * - loop gain near zero and at the largest residue (dB)
     - 75.4, 55.4
     - 93.7, 59.6
     - 76.7, 76.5
     - 73.2, 52.5
     - 75.3, 75.2

The channel still converts there. Short conversions of ±0.7 V on transistors, the
common-mode decks of the section above, returned the exact codes at the two worst
crossings on the same day: common_mode_high at ss_passives_low (0.9 V common mode) with a
residue-corrected error of 2.02 mV, and common_mode_low at ff_hot_low (0.7 V) with
2.01 mV. The model does not: the inl bench at ss_passives_low gave 22.8 mV, because the
clip from ota_dc, where the OTA's DC gain has fallen to a tenth, lies at 0.41 V there, below
the 0.49 V that the transistors reach, and the model's hard clip cuts the conversion. Both
misses stand in signoff/pending.

Failures and what was done
--------------------------

- An earlier pass of the same run, before the cascode change, gave an OTA DC gain of
  65.4 dB at ff_hot_low and 63.4 dB at ss_passives_low. The NMOS cascodes were widened
  (doc/notes/cascode-headroom-hot-low-supply.md), and ff_hot_low is kept as the project
  row ota_gain_hot_low (the fast corner moved to 125 C and 1.62 V by its ``at`` key).
  ss_passives_low has no corner in the locked list, so it stays in this run.
- At ff_hot_low and ss_passives_low, both hot at the low supply with low-resistance poly,
  the first run found the DAC1 step at two thirds of its size by the end of p2, settle
  missing its limit at ff_hot_low, and a loop gain of 61 to 62 dB at a ±150 mV residue in
  the leak bench. A lower folding node did not move it. The cause was the decks' start:
  the operating point leaves the CMFB's cmc near ground and the outputs near the supply
  (1.45 V at ff_hot_low, and 1.35 V at ss_hot in the settle deck of the sign-off corners),
  and the switched-capacitor loop needs about 8 µs to recover, while the decks stepped at
  5 µs. The decks now start the outputs at VCM and cmc at cmref by ``.ic``, and every
  case holds in the rerun (doc/notes/common-mode-at-operating-point.md). The leak at the
  two hot low-supply crossings is now 382 and 400 ppm, close to its 420 ppm row; the
  OTA's DC gain there (67.3 and 67.9 dB) is the reason.
