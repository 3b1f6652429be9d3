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

RESULTS

## Use

| Command | What it does |
|---|---|
| `make` | builds the netlists, the drawn core and the sequencer, and runs a typical short conversion of 0, +0.6 and -0.6 V on transistors at tt (about 12 CPU-minutes) |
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
