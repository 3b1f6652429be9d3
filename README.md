# cicstep

cicstep is one channel of a first-order two-step incremental delta-sigma ADC on SKY130
(sky130A) for a multiplexed sensor-readout chip. It converts a ±0.7 V differential input
against a 0.8 V differential reference Vr1 to a step of 0.78 mV in 274 cycles of a 1 MHz
clock, from 1.62 to 1.98 V and -40 to 125 C.

Step 1 runs N = 256 cycles against Vr1 and one handover cycle, step 2 runs M = 16 cycles
on the residue against Vr2 = K·Vr1 with K nominally 0.125, and the host forms
Vin/Vr1 = Qupper/N + K·Qlower/N. DAC2 takes its small step from one unit capacitor behind a
series split, so the split-node parasitic moves K by a few percent. A test mode converts the
DAC2 charge against DAC1 in two halves of opposite polarity, so the OTA offset cancels and
the count is L·K.

```
                vrefp vrefn            cmc         cclk
                    |  |           +----------+      |
 vinp --+     +-----v--v-----+     |   cmfb   |      |
        +---->|  integrator  |     +--^----+--+      |
 vinn --+     | Cin Cr1 DAC2 | sum    |    |    +----v-------+  d   +-------------+
              | Ci, LVT TGs  |--->[ ota ]--+------>| comparator |--+-->|  sequencer  |--> upper
              |   (drawn)    |<--- outp, outn      +------------+  |   | RTL in      |--> lower
              +------^-------+                                     |   | d_cosim     |--> busy, done
                     | switch controls                             |   +------+------+
              +------+-------+<------------------------------------+          |
   clk ------>|   phasegen   |<------------ levels, sky130_fd_sc_hd buffers ---+
              +--------------+

   ota_bias: beta multiplier (nbias ncas pbias pcas cmref), VCM and VCMI taps across the references
```

The integrator's capacitor array and switches are drawn in Magic (layout/integrator.tcl)
and every bench that contains the integrator simulates its extraction. The other cells are
xschem schematics with junction areas and estimated wire loads. The channel idles in
reset, so its summing nodes sit on VCMI from power-up, and a disabled input bank is off
the pins with its bottom plates shorted, so the input may change once step 1 and the
handover of a conversion are over.

![Drawn integrator core](doc/integrator_layout.png)

## Results

Every figure below comes from the schematic cells with the drawn integrator's extraction
(every bench that contains the integrator simulates the extracted array, capacitance
only), in the clean-clone CI run of `.ci/run` on 2026-12-21 at commit 9ec29f0, which ended
SIGNOFF OPEN for the channel, with every failure on the pending list, and SIGNOFF PASS for
the integrator. The corners are tt (1.8 V, 27 C),
ss_cold (1.62 V, -40 C), ss_hot (1.62 V, 125 C) and ff_cold (1.98 V, -40 C), with the
resistors and capacitors at their corner. A blank corner was not run, because its row is
stated at typical.

| Row | Limit | tt | ss_cold | ss_hot | ff_cold | Bench |
|---|---|---|---|---|---|---|
| OTA DC gain (dB) | ≥ 66 | 76.2 | 75.2 | 74.6 | 75.4 | ota_ac |
| OTA phase margin, p2 network | ≥ 60° | 78.8 | 79.9 | 79.6 | 78.1 | ota_ac |
| OTA phase margin, p1 network | ≥ 45° | 74.3 | 72.5 | 74.2 | 74.0 | ota_ac |
| OTA DC gain at 125 C, 1.62 V (dB, project row) | ≥ 66 | | | | 67.3 | ota_ac |
| Common-mode loop phase margin, worse phase | ≥ 45° | 85.6 | 86.4 | 88.3 | 84.8 | cmfb_loop |
| Start-up after a 100 µs and a 1 µs supply ramp, slower (µs) | ≤ 20 | 9 | 8 | 9 | 9 | startup |
| Vr1 step error from 400 ns to the end of p2 (%) | ≤ 0.05 | 0.00011 | 0.000075 | 0.0049 | 0.000038 | settle |
| Integrator leak per idle cycle (ppm, project row) | ≤ 420 | 124 | 139 | 158 | 135 | leak |
| Short conversion error at ±0.6 V, zero input subtracted (mV) | ≤ 5 | 0 | 0 | 0 | 0 | conv_short |
| the same, residue-corrected with nominal K (mV) | | 1.77 | 1.69 | 1.74 | 1.72 | conv_short |
| Full conversion error at +0.45 V (mV) | ≤ 2 | 0 | | | | conv_full |
| the same, residue-corrected with nominal K (mV) | | 0.21 | | | | conv_full |
| Untrimmed input offset, mean ± 3σ of 30 samples (mV) | ±10 | -6.8 to 3.8 | | | | offset |
| Supply current, VDD, step 1 at +0.3 V (mA) | ≤ 0.4 | 0.096 | | | | supply |
| Result shift for a 100 mV VDD step (mV, stretch) | ≤ 2 | 0 | 0 | 0 | 0 | supply_step |
| the same, residue-corrected with nominal K (mV) | | 2.10 | 2.01 | 0.05 | 1.53 | supply_step |
| Test-mode count (L = 128) against L·K from the capacitors (counts) | ≤ 2 | 0.29 | | | | testmode |
| K of 30 mismatch samples against 0.125 (%, project row) | ±20 | 2.5 to 3.1 | | | | mismatch |
| Comparator offset, mean ± 3σ of 30 samples (mV, project row) | ±45 | -36.9 to 37.3 | | | | comparator_offset |
| Non-overlap gap (ns) | ≥ 3 | 6.04 | 9.94 | 7.99 | 4.50 | phasegen |
| Input-bank switch states against the latched enable, wrong | 0 | 0 | 0 | 0 | 0 | phasegen |
| Wrong comparator decisions at ±1 mV | 0 | 0 | 0 | 0 | 0 | comparator |
| Smallest time from p2d falling to a level or decision edge, channel decks (ns) | | 3.66 | 6.08 | 4.70 | 3.71 | channel decks |
| INL, model agreement, logic bench and flow rows | | not built yet | | | | signoff/pending |

The drawn integrator has its own configuration, signoff/integrator.toml, which ends in
SIGNOFF PASS: no DRC error in the kit's KLayout deck and Magic's rules, an LVS match of 76
devices and 34 ports, and the charge_ratio row at every corner.

| Integrator, extracted | Limit | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|---|
| Cin against Cr1 charge, as the error at 0.6 V (mV) | ±2.5 | -0.003 | -0.003 | -0.002 | -0.003 |
| K from the DAC2 and DAC1 charges | | 0.1231 | 0.1233 | 0.1230 | 0.1229 |

The conversion inputs of the specification fall on code centres, so a row figure of 0 means
that the channel returned the exact code. Beside them the benches print the
residue-corrected result ((Qupper + K·Qlower)·Vr1 + 3·(outn − outp))/N, with the outputs
read at the end of the last p2, which shows what the code hides. It uses the nominal
K = 0.125, so with the drawn array's K of 0.123 it carries (0.125 − K)·Qlower·Vr1/N, about
0.2 mV at Qlower = ±8, and twice that where two conversions of the same input end with
opposite Qlower (supply_step at tt, ss_cold and ff_cold, where the stepped conversion
ended in 49 and -8 against 47 and 8 without the step, the same code). The test mode counted
16 against L·K = 15.71, with K = 0.1227 from the extracted capacitors.

Under mismatch (30 samples at tt, extracted array) the Cin/Cr1 charge ratio spreads with
σ = 0.065% (0.39 mV at 0.6 V), and K by σ = 0.14% of its value. The mismatch bench steps
each pin and each reference alone, so its mean (-0.29%) carries bus coupling that the
differential steps of the charge-ratio bench cancel (-0.0005%); only its spread is a
mismatch figure. The kit draws
σ(ΔC/C) = 0.47%·µm/√(W·L) for cap_mim_m3_1, 0.094% for a 5 × 5 µm unit. The comparator's
offset has σ = 12.4 mV. It moves the decision level at the integrator output and reaches
the input divided by N/3, about 0.15 mV a sigma at N = 256.

The crossings of the specification's ranges are recorded in doc/crossings.rst. Every row
holds there except settling at ff, 125 C, 1.62 V with low-resistance poly (0.082%), where
the DAC1 step falls a third short by the end of p2 for a cause not found yet. It stands
in signoff/pending.

## CPU time

Three clean-clone runs of `.ci/run` on 2026-12-21 gave the same figures. The one at commit
9ec29f0 took 33.4 minutes of wall time on eight cores and 202.5 CPU-minutes (201.1 user,
1.4 system). The one at the final commit, whose changes since are documents and the wording
of one project pending row, took 29.8 minutes and 189.3 CPU-minutes (188.0 user, 1.3
system). The same work varied by 7% between the two, so the margin under the 200
CPU-minutes that a two-core machine allows within CI's 120 minutes is thin. A third run, at commit 7515d77
(notes and one row's reason text changed), gave the same figures in 26.5 minutes and
165.6 CPU-minutes (164.5 user, 1.1 system). The table gives
ngspice's own analysis time summed over each bench's runs in the second run, 183.5 minutes
in all. The rest is netlisting, the layout build and extraction, and signoff.

| Bench | Runs | CPU (s) | Work tree, commit 6a7532c (s) |
|---|---|---|---|
| conv_short | 4 corners, 254 cycles each | 4410 | tt 1079, ss_hot 1037 |
| supply_step | 4 corners, 170 cycles each | 2869 | |
| conv_full | tt, 278 cycles | 1120 | |
| offset | 30 samples at tt | 825 | |
| testmode | tt, 134 cycles | 683 | 683 |
| settle | 4 corners | 291 | ss_hot 59 |
| comparator_offset | 30 samples at tt | 243 | |
| comparator | 4 corners | 196 | |
| phasegen | 4 corners | 181 | 235 |
| supply | tt | 56 | |
| leak | 4 corners | 50 | |
| startup | 4 corners, two ramps each | 35 | |
| ratio (integrator configuration) | 4 corners | 24 | |
| mismatch | 30 samples at tt | 17 | |
| ota_ac, cmfb_loop | 4 corners, and the hot low-supply point | 11 | |

The channel benches cost 3.8 to 6 s of CPU per clock cycle depending on corner and load
(conv_short at tt: 3.84 s). The last column comes from single `signoff sim` runs in the
work tree on 2026-12-21, after the p2 NOR was fed from the clock pin and the level buffers
became buf_1. Those runs shared the machine with other jobs, and the same deck varied by up
to 20% from run to run, so only runs started together compare. Run that way, the full
conv_short deck at tt took 4.44 s a cycle against 4.70 s for the unchanged channel (6%), and
20-cycle copies of it saved 9% at tt and 7% at ss_hot. phasegen's kit cells are more than
half of the cost, and the rest of the record is in doc/notes/channel-cpu-per-cycle.md.
A maximum step of 100 ns saved 17% but let the solver flip the comparator's latch
(doc/notes/latch-flip-on-long-steps.md), so the decks keep the default. Starting the block
decks earlier also saved time but measured a channel still waking up, so their warm-up
cycles stay. The test-mode deck folds into the model agreement bench of the
next step, which gives back about 11 CPU-minutes.

## Use

| Command | What it does |
|---|---|
| `make` | builds the netlists, the drawn core and the sequencer, and runs a typical short conversion of 0, +0.6 and -0.6 V on transistors at tt (about 17 CPU-minutes) |
| `make test` | builds everything and runs the whole check: the measurement tests and `signoff run` on each configuration in signoff/ |
| `make crossings` | each block's shortest bench at the crossings of the specification's ranges, outside CI (doc/crossings.rst) |
| `make picture` | redraws doc/integrator_layout.png from the GDS |

The project needs these tools on the machine: `signoff` (the sign-off command), xschem,
Magic, ngspice 45 with its XSPICE code models and the Icarus shim for d_cosim, Icarus
Verilog, tclsh with tcltest, GNU make, KLayout's Python module (for `make picture` only),
and the sky130A PDK under `$PDK_ROOT`. `signoff` is the project's sign-off: its last line
is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything
that failed is on the pending list, signoff/pending, which `.ci/run` prints.

## Layout of the repository

| Path | Contents |
|---|---|
| xschem/ | leaf cells as xschem schematics with symbols, drawn and edited as the source |
| layout/integrator.tcl | the integrator core in Magic: common-centroid MIM array with dummies, switches beside it |
| spice/cicstep.spice | the channel, wiring the leaf cells and the level buffers |
| spice/sequencer.spice | the sequencer inside ngspice (d_cosim with its bridges) |
| rtl/ | the sequencer in SystemVerilog and its d_cosim wrapper |
| benches/ | ngspice decks, one for each bench of the configurations |
| signoff/ | the channel and integrator configurations, the locked limits copies and the pending list |
| crossings/ | the configuration of the crossings run |
| doc/ | design review table, crossings record, design notes and the layout picture |
| tests/ | tests of the project's own measurement scripts with their cases, and the planted faults |
| tools/layout_png.py | draws the layout picture from the GDS |
