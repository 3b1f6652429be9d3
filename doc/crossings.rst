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
