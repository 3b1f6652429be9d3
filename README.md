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
              +------^-------+<--- outp, outn      +------------+  |   | RTL in      |--> lower
                     | switch controls                            |   | d_cosim     |--> busy, done
              +------+-------+<-----------------------------------+   +------+------+
   clk ------>|   phasegen   |<------------ levels, sky130_fd_sc_hd buffers ---+
              +--------------+

   ota_bias: beta multiplier (nbias ncas pbias pcas cmref), VCM and VCMI taps across the references
```

## Results

Every figure below comes from the schematic (transistors with junction areas and the
estimated wire loads of each schematic, kit device models), in the CI run of `.ci/run` on a
clean clone on 2026-12-20, which ended SIGNOFF OPEN with every failure on the pending list.
A whole run in the work tree the same day gave the same figures to the last digit. Nothing
is drawn yet, so no figure comes from an extracted layout, and the real-number model is not
built yet. The corners are tt (1.8 V, 27 C), ss_cold (1.62 V, -40 C), ss_hot (1.62 V,
125 C) and ff_cold (1.98 V, -40 C). A blank corner was not run, because its row is stated
at typical.

| Row | Limit | tt | ss_cold | ss_hot | ff_cold | Bench |
|---|---|---|---|---|---|---|
| OTA DC gain | ≥ 66 dB | 75.3 | 74.6 | 73.3 | 74.7 | ota_ac |
| OTA phase margin, p2 network | ≥ 60° | 75.8 | 77.1 | 76.9 | 74.8 | ota_ac |
| OTA phase margin, p1 network | ≥ 45° | 70.5 | 68.5 | 70.8 | 69.8 | ota_ac |
| OTA unity-gain frequency with its p2 load (MHz) | | 113 | 90 | 86 | 152 | ota_ac |
| p2 loop crossover (MHz) | | 12.4 | 12.6 | 10.2 | 15.3 | ota_ac |
| Common-mode loop phase margin, worse phase | ≥ 45° | 85.1 | 85.7 | 87.7 | 84.4 | cmfb_loop |
| Bias start-up after a 100 µs supply ramp | ≤ 20 µs | 0 | 0 | 0 | 4.5 | startup |
| Vr1 step error from 400 ns after the falling clock edge | ≤ 0.05 % | 0.0002 | 0.0002 | 0.022 | 0.0002 | settle |
| Short conversion error at ±0.6 V, zero input subtracted | ≤ 5 mV | 0 | 0 | 0 | 0 | conv_short |
| Full conversion error at +0.45 V | ≤ 2 mV | 0 | | | | conv_full |
| Untrimmed input offset, mean ± 3σ of 30 samples | ±10 mV | -4.5 to 6.0 | | | | offset |
| Supply current, VDD, step 1 at +0.3 V | ≤ 0.4 mA | 0.096 | | | | supply |
| Result shift for a 100 mV VDD step (stretch) | ≤ 2 mV | 0 | 0 | 0 | 0 | supply_step |
| Test-mode count (L = 128) against L·K from the capacitors | ≤ 2 counts | 0.47 | | | | testmode |
| Non-overlap gap | ≥ 3 ns | 5.6 | 8.5 | 9.8 | 4.1 | phasegen |
| Wrong comparator decisions at ±1 mV | 0 | 0 | 0 | 0 | 0 | comparator |
| Smallest time from p2d falling to a level or decision edge (ns) | | 4.3 | 6.6 | 6.8 | 4.2 | conv_short |
| INL, model agreement, logic bench and flow rows | | not built yet | | | | signoff/pending |

The conversion inputs of the specification fall on code centres. The combined result moves
in steps of 2·K·Vr1/N (3.125 mV short, 0.78 mV full), and 0.6 V is exactly 192 such steps
at N = 64 and 0.45 V exactly 576 at N = 256. An error of 0 therefore means that the channel
returned the exact code at every corner. The counts were Qupper = 49 and Qlower = -8
at +0.6 V, 1 and -8 (or -1 and 8) at zero input, and 145 and -8 at +0.45 V in the full
conversion. The conversions use the nominal K = 0.125 in the result.

K measured from the integrator netlist's own capacitors, junctions and wire-load estimates
(a DAC1 and a DAC2 charge transfer into a held summing node, testmode bench) is 0.1213,
2.9% under nominal because of the split-node parasitic. The test mode counted 16 against
L·K = 15.53.

The channel draws 96 µA from VDD, of which the OTA, its bias and the CMFB take 93 µA. The
reference tap string runs from the references and is not counted in that figure.

The CPU time of the channel on the conv_short deck at tt was 3.4 s per clock cycle in the
first work-tree run and 4.5 to 4.7 s in the clean-clone CI runs, each with eight ngspice runs
sharing eight cores (ff_cold is the slowest corner, 5.2 to 6.7 s). The whole `signoff run`
took 28 minutes of wall time (161 CPU minutes) in the work tree and 33 to 35 minutes in the
CI runs, against the 30-minute aim for CI. supply_step at ff_cold finishes last.

## Use

Two commands do all the set-up:

| Command | What it does |
|---|---|
| `make` | builds the netlists and the sequencer and runs a typical short conversion of 0, +0.6 and -0.6 V on transistors at tt, printing the counts and the result |
| `make test` | builds everything and runs the whole check: the measurement tests and `signoff run` on each configuration in signoff/ |

The project needs these tools on the machine: `signoff` (the sign-off command), xschem,
ngspice 45 with its XSPICE code models and the Icarus shim for d_cosim, Icarus Verilog,
tclsh with tcltest, GNU make, and the sky130A PDK under `$PDK_ROOT`. `signoff` is the
project's sign-off: its last line is the verdict, and only SIGNOFF PASS is signed off.
SIGNOFF OPEN means that everything that failed is on the pending list, signoff/pending,
which `.ci/run` prints.

## Layout of the repository

| Path | Contents |
|---|---|
| xschem/ | leaf cells as xschem schematics with symbols, generated from the sizing tables in tools/schematic/ |
| tools/schematic/ | the schematic generators: one sizing table with the reason for each size per block group |
| spice/cicstep.spice | the channel, wiring the leaf cells and the level buffers |
| spice/sequencer.spice | the sequencer inside ngspice (d_cosim with its bridges) |
| rtl/ | the sequencer in SystemVerilog and its d_cosim wrapper |
| benches/ | ngspice decks, one for each bench of signoff/cicstep.toml |
| signoff/ | the configuration, the locked limits copy and the pending list |
| doc/ | design review table and notes on design failures |
| tests/ | tests of the project's own measurement scripts, with their cases |
