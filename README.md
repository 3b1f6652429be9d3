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
              vrefp vrefn                         clk
                 |    |                            |
   vinp  +-------v----v-------+   +-----+      +---v------+   levels   +-----------+
  ------>| integrator         |-->| ota |--+-->| compar-  |  <-------- | sequencer |
   vinn  | Cin Cr1 DAC2 Ci    |<--|     |  |   | ator     |            | (RTL in   |
  ------>| LVT switches       |   +-----+  |   +----+-----+  d ------> | d_cosim)  |
         +---------^----------+     ^      |        | d                +-----------+
                   | switch         | cmc  |        v                  upper, lower
         +---------+----------+   +-+----+ |   +----------+
         | phasegen: phases,  |<--| cmfb |<+   | ota_bias |  nbias ncas pbias pcas
         | level latches      |   +------+     | vcm vcmi |  cmref
         +--------------------+                +----------+
```

## Results

Every figure below comes from the schematic (transistors with junction areas and the
estimated wire loads of each schematic, kit device models), run with `signoff sim
signoff/cicstep.toml BENCH --corner C` on 2026-12-20. Nothing is drawn yet, so no figure
comes from an extracted layout, and the real-number model is not built yet.

RESULTS_TABLE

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
