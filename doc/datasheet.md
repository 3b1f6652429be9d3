# cicstep datasheet

cicstep is one channel of a first-order two-step incremental delta-sigma ADC on SKY130
(sky130A), made for a sensor-readout chip whose multiplexer scans bridge, photodiode and
temperature inputs. It converts a ±0.7 V differential input against a 0.8 V differential
reference Vr1 in 274 cycles of a 1 MHz clock, with an output step of 2·K·Vr1/N = 0.78 mV.
It runs from 1.62 to 1.98 V and from -40 to 125 C.

A conversion has two steps. Step 1 integrates the input for N = 256 cycles against DAC1
(Vr1) and counts the comparator's decisions in Qupper. One handover cycle without input
brings the residue inside ±Vr1. Step 2 converts that residue for M = 16 cycles against
DAC2, whose step is K·Vr1 with K nominally 0.125, and counts Qlower. The input is then

    Vin/Vr1 = (Qupper + K·Qlower)/N

and the sequencer forms the corrected result 4096·Qupper + k_word·Qlower from the K word
that the tester wrote, so Vin = result·Vr1/(4096·N). DAC2's small step comes from one
unit capacitor behind a series split, and the parasitic on the split node moves K by a
few percent. The ratio bench of the CI run named under Results gives the DAC2/DAC1 charge
of one p2 as 0.1229 to 0.1233 over the four corners in the extracted array. The split node
floats in p2 and is reset to VCMI in p1, and the extracted array couples it straight to
the summing nodes, so the part of DAC2's p2 charge that comes through that coupling
returns in the next p1. The K that step 2 applies over whole cycles, which is the K that
the test mode counts, is therefore lower than the ratio bench's figure by several percent.
No bench of the CI run reads K over whole cycles, so this datasheet gives no figure for
it. A test mode measures K on the chip.

## Block diagram

```
                vrefp vrefn            cmc         cclk
                    |  |           +----------+      |
 vinp --+     +-----v--v-----+     |   cmfb   |      |
        +---->|  integrator  |     +--^----+--+      |
 vinn --+     | Cin Cr1 DAC2 | sum    |    |    +----v-------+  d   +-------------+
              | Ci, LVT TGs  |--->[ ota ]--+------>| comparator |--+-->|  sequencer  |--> upper, lower
              |   (drawn)    |<--- outp, outn      +------------+  |   | K register  |--> result
              +------^-------+                                     |   |             |--> busy, done
                     | switch controls                             |   +------+--^---+
              +------+-------+<------------------------------------+          |  |
   clk ------>|   phasegen   |<------------ levels, levelbuf drivers ---------+  |
              |              |------------------------------------- p1 ----------+
              +--------------+

   ota_bias: beta multiplier with start-up, VCM and VCMI taps across the references
```

| Block | Contents |
|---|---|
| integrator | input bank Cin (2 units a side), DAC1 Cr1 (2), DAC2 (1 switched behind 1 series and 2 shunt units), Ci (6), 5 × 5 µm cap_mim_m3_1 units in a common-centroid array with dummies, LVT transmission gates, drawn in Magic |
| ota | fully differential folded cascode with a PMOS LVT input pair |
| cmfb | switched-capacitor common-mode feedback |
| ota_bias | beta multiplier with start-up in res_high_po, and the VCM (0.8 V) and VCMI (0.5 V) taps across the references |
| comparator | StrongARM with a NAND SR latch, clocked by p1 |
| phasegen | non-overlapping phases p1 and p2 with the bottom-plate copies p1d and p2d, and the switch controls from D and the sequencer's levels, 103 hand-sized transistors with inverter delays |
| levelbuf | two-inverter driver between each sequencer level and phasegen, and between the comparator and the sequencer |
| sequencer | the conversion and test-mode sequence, the two up-down counters and the K register (rtl/sequencer.sv) |

## Pins

| Pin | Dir | Function |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V |
| vinp, vinn | in | differential input, ±0.7 V, common mode 0.8 ± 0.1 V |
| vrefp, vrefn | in | reference, 1.2 V and 0.4 V (Vr1 = 0.8 V) |
| clk | in | 1 MHz conversion clock; p1 while high, p2 while low |
| rst_n | in | asynchronous reset, active low |
| start | in | starts a conversion or a test-mode run, taken at p1's rising edge while idle |
| tm | in | test mode, taken with start |
| short | in | N = 64 and L = 128, taken with start |
| k_word[11:0], k_load | in | K word, K = k_word/4096, written at p1's rising edge with k_load high while idle |
| busy | out | high from p1's rising edge that takes start to the end of the run |
| done | out | rises at p1's rising edge that ends a run and stays high until the next start |
| upper[11:0] | out | Qupper, or the test-mode count (two's complement) |
| lower[5:0] | out | Qlower (two's complement) |
| result[21:0] | out | 4096·Qupper + k_word·Qlower after a conversion, 4096·count after a test-mode run, the written word after a k_load (two's complement) |

## Operating conditions

| Quantity | Range |
|---|---|
| Supply | 1.62 to 1.98 V |
| Temperature | -40 to 125 C |
| Input, differential | ±0.7 V |
| Input common mode | 0.7 to 0.9 V |
| Reference | vrefp 1.2 V, vrefn 0.4 V, each from a buffer of about 20 Ω with 20 pF |
| Input source | about 200 Ω a side, settled within each p1 of step 1 |
| Clock | 1 MHz, 50% duty cycle |

The specification's rows run at 0.8 V common mode. At both ends of the common-mode range,
short conversions of +0.7 and -0.7 V returned the exact codes at ss_cold and ff_cold, with
residue-corrected errors within 2.1 mV (common_mode_low and common_mode_high in
doc/crossings.rst, 2026-12-22, schematic cells with the drawn integrator extracted).

## Conversion timing

phasegen makes p1 while clk is high and p2 while it is low, and p1 clocks the sequencer.
p1 rises 4 to 14 ns after clk, once p2d has fallen, so the levels change while every p2
switch is open and each level acts from the following p2. phasegen gates the switch
controls from the levels directly, with no latches. The comparator decides at the start of
p1 and its SR latch holds D to the next p1, so the sequencer counts D on p1's falling
edge.

The host's inputs (start, tm, short, k_word and k_load) are taken at p1's rising edge and
must be changed on clk's falling edge. An input changed near clk's rising edge could be
taken a cycle later at one corner than at another, because p1's rising edge moves by 9 ns
over the corners. start is taken while the channel is idle. busy, done and result change
at p1's rising edge, and upper and lower at its falling edge.

| Edge | Time | Event |
|---|---|---|
| clk rises | 0 | p2 ends |
| p1 rises | 4 to 14 ns | host inputs taken, comparator decides, levels, busy, done and result change |
| clk falls | 500 ns | host changes its inputs |
| p1 falls | shortly after clk falls | D counted in upper or lower |

A conversion runs through these cycles.

| Cycles | Full | Short | What happens |
|---|---|---|---|
| reset | 1 | 1 | counters cleared, summing nodes tied to VCMI, outputs shorted |
| step 1 | 256 | 64 | input sampled in p1, integrated with DAC1 in p2 |
| handover | 1 | 1 | DAC1 alone |
| step 2 | 16 | 16 | DAC2 alone |
| total | 274 | 82 | done rises at p1's rising edge that ends the last cycle |

The channel idles in reset between runs, so the residue of one conversion never reaches
the next. The input bank is connected to the pins only in the p1 phases of step 1. Outside
step 1 its bottom plates are off the pins and shorted together, so the input may change as
soon as step 1 and the handover are over, for example during step 2 of the conversion
before. It must have settled by the first p1 of the next step 1, one cycle after the p1 edge
that takes start.

An input beyond ±0.7 V still converts as long as the loop stays bounded, up to about
±Vr1·Cr1/Cin = ±0.8 V. Beyond that every decision of step 1 has one sign, Qupper stops at
+255 or -257 (the first decision after reset sees an empty integrator and counts down) and
Qlower at ±16, so the result saturates and never wraps. For k_word = 512 the model stops at
+1,052,672 and -1,060,864 (+0.804 V and -0.809 V) in an Icarus run of model/cicstep_model.sv
at its nominal parameters on 2026-12-21, and the logic bench holds every input past ±Vr1 to
that saturation. The counters
cannot overflow, because Qupper needs 10 bits with sign and has 12.

## Test mode and K calibration

With tm high, the input bank stays off and DAC2 is applied with a fixed polarity as the
input while DAC1 feeds back by D. The sequencer runs L/2 cycles with DAC2 positive, resets
the integrator for one cycle, and runs L/2 cycles with DAC2 negative while counting its
decisions inverted, so the OTA offset cancels and the count is L·K within -2.25 to +1.75
(the bound of the plan's review). Here K is the step that DAC2 applies over whole cycles,
the same step that it applies in step 2 of a conversion, so the calibrated result is
correct. It is not the ratio bench's one-p2 charge ratio given above and in the model
parameters, which is higher by several percent, and a screen on the count must not be set
from that figure (1024 × 0.1231 = 126 would sit several percent above a die's count). The
CI run named under Results counted 16 on transistors at L = 128 at every corner, 0.22 to
0.27 counts above 128 times the ratio bench's K; at that length the count moves in steps
of 2, so it does not tell the two K apart.
A run takes L + 2 cycles, 1026 for L = 1024 and 130 for L = 128.

The tester procedure (tester/tester.tcl) runs on every die:

1. Reset the channel with rst_n.
2. Run the test mode with L = 1024 (L = 128 in the quick mode) and read the count on upper.
3. Form K = count/L and the word 4096·count/L, rounded half up; with L = 1024 the word is
   four times the count. A count that is odd, beyond ±L, or gives a K outside 0.1 to 0.15
   (with 2.3 counts of margin) rejects the die.
4. Write the word with k_load and read it back on result.
5. Convert 0 V and +0.45 V and check that the difference of the results matches 0.45 V
   within (2·K + 2·(M + 1)·dK)·Vr1/N, 1.03 mV at L = 1024.

The K register has no reset, so a calibration survives rst_n. It must be written once after
power-up, because a conversion before the first write carries an arbitrary word.

## Power-up and the references

After the supply has reached its final value the bias and the output common mode settle
within 9 µs (startup bench of the CI run named under Results, schematic cells with the
extracted array, every corner, from a 100 µs and a 1 µs ramp), while the
channel idles in reset. Wait at least 10 µs before the first start.

The VCM and VCMI tap string across the references draws about 12 µA from them, so behind
a 20 Ω buffer Vr1 at the pins sits 0.39 to 0.56 mV low (0.79944 to 0.79961 V at the four
corners, from the transfer block runs of the conv_short bench in the CI run named under
Results). That is a gain error of about 0.06% that the model carries in its reference.

## Loading

The input bank takes charge from the pins only in the p1 phases of step 1, 64 of the 82
cycles of a short conversion and 256 of the 274 of a full one. Outside p1 its bottom plates
are off the pins and shorted together, so each p1 draws the sampled capacitance times the
pin's distance from the input common mode, and a zero differential input draws next to
nothing at any common mode. DAC1 moves its bottom plates between VCM and the references in
every cycle of step 1 and the handover. The VCM and VCMI tap string across the references
draws a steady current that is much larger than DAC1's charge, in reset too. The channel has
no power-down, so its supply current in reset is that of a conversion.

The figures below come from benches/loading.sp, run with
`signoff sim crossings/crossings.toml loading --corner CORNER` (part of `make crossings`)
on 2026-12-22 on the work tree at commit 6571ab1, schematic cells with the drawn integrator
extracted. The deck runs the channel with the sequencer through a short conversion of
+0.7 V at 0.8 V common mode (vinp 1.15 V, vinn 0.45 V), then one of 0 V (both pins at
0.8 V), each pin through 200 Ω and each reference through 20 Ω with 20 pF as under
Operating conditions. It integrates the current of each source over 56 whole cycles of
step 1 of each conversion, and over 8 cycles in reset after the second. A charge is the
one that the source delivers into the pin, and 1 pC a cycle is 1 µA at 1 MHz. The sampling
capacitors are the cell netlist's two 5 × 5 µm cap_mim_m3_1 units a pin at the kit's MIM
parameters for the corner, and the bottom-plate figure is the sum of the capacitances on
the input bank's bottom-plate nets in the integrator's Magic extraction.

| Quantity | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|
| Sampling capacitors a pin (fF, netlist) | 106.1 | 122.7 | 122.7 | 91.0 |
| Extracted capacitance on a bottom plate (fF) | 52.3 and 53.3 | 52.3 and 53.3 | 52.3 and 53.3 | 52.3 and 53.3 |
| Charge a step-1 cycle from vinp and vinn at +0.7 V (fC) | 63.7, -63.7 | 69.0, -69.1 | 70.2, -68.9 | 57.8, -58.0 |
| Sampled capacitance, that charge over 0.35 V (fF) | 182, 182 | 197, 198 | 201, 197 | 165, 166 |
| Charge a step-1 cycle from vinp and vinn at 0 V (fC) | 0.24, 0.13 | 0.95, 1.20 | 0.54, 0.68 | 0.07, 0.14 |
| Charge a step-1 cycle from vrefp at +0.7 V (pC) | 11.834 | 10.792 | 9.907 | 14.136 |
| Charge a step-1 cycle from vrefp at 0 V (pC) | 11.830 | 10.788 | 9.904 | 14.133 |
| Charge a cycle from vrefp in reset (pC) | 11.758 | 10.710 | 9.824 | 14.068 |
| DAC1's part at +0.7 and 0 V, step 1 less reset (fC) | 76, 72 | 82, 78 | 83, 79 | 68, 65 |
| Supply current in step 1 at +0.7 V (µA) | 94.3 | 62.4 | 95.5 | 95.1 |
| Supply current in step 1 at 0 V (µA) | 94.3 | 62.4 | 95.6 | 95.2 |
| Supply current idle in reset (µA) | 94.2 | 62.3 | 95.4 | 95.0 |

vrefn takes the same charge back, within 1 fC a cycle of vrefp's figure at every corner
and input. The sampled capacitance holds the MIM units, the bottom-plate wiring and the
switches' junctions, 74 to 78 fF above the units, of which the extraction accounts for
52 to 53 fF. At 0 V a pin draws 1.2 fC a cycle or less, under 2% of its charge at +0.7 V.
The supply current at tt matches the supply row's 0.0944 mA from benches/supply.sp.

## Model parameters

The model takes these figures from the block runs of the conv_short bench at each corner, in
the CI run named under Results (schematic cells, drawn array extracted).

| Parameter | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|
| K, DAC2/DAC1 charge of one p2 (ratio bench) | 0.1231 | 0.1233 | 0.1230 | 0.1229 |
| Cin/Cr1 charge ratio - 1 | -5.0e-6 | -4.3e-6 | -3.1e-6 | -5.3e-6 |
| OTA DC gain, p2 network (dB) | 76.2 | 75.2 | 74.6 | 75.4 |
| Transfer time constant (ns) | 12.3 | 12.5 | 15.3 | 9.9 |
| Steepest transfer slope (V/µs) | 18.3 | 17.8 | 15.8 | 21.6 |
| Vr1 at the pins (V) | 0.79953 | 0.79957 | 0.79961 | 0.79944 |
| Leak a cycle near zero residue, a (ppm) | 122 | 138 | 107 | 135 |
| Growth of the leak with the residue squared, b (ppm/V²) | 41 | 16 | 753 | 13 |
| Differential output clip, DC sweep of the OTA (V) | 0.76 | 0.96 | 0.54 | 0.90 |
| Systematic input offset (mV) | 0.45 | 1.15 | -0.076 | 0.17 |
| Systematic comparator offset (mV) | -0.30 | -0.30 | -0.30 | -0.30 |

The comparator offset search steps by 3 mV, so its systematic figure only says that the
offset lies within ±1.5 mV of -0.3 mV.

K here is the ratio bench's charge of one p2, several percent above the whole-cycle K that
step 2 applies and the test mode counts (see the introduction). The model applies this one
figure both in step 2 and in its own test mode.

## Results

<!-- BEGIN RESULTS -->
These tables are written by tools/datasheet.tcl from spec/values.csv and spec/table.md of
the clean-clone CI run of 2026-12-22 at commit 0c6c36c (eight cores). Edit the generator, not the tables.

Channel (signoff/cicstep.toml):

| Row | Limit | Unit | tt | ss_cold | ss_hot | ff_cold | Origin | Status |
|---|---|---|---|---|---|---|---|---|
| OTA DC gain | ≥ 66 | dB | 76.18 | 75.15 | 74.57 | 75.41 | schematic, drawn integrator extracted | met on the schematic |
| OTA phase margin, integrating phase | ≥ 60 | deg | 78.78 | 79.88 | 79.58 | 78.13 | schematic, drawn integrator extracted | met on the schematic |
| OTA phase margin, sampling phase | ≥ 45 | deg | 74.34 | 72.47 | 74.22 | 74.05 | schematic, drawn integrator extracted | met on the schematic |
| Common-mode loop phase margin, worse of the two phases | ≥ 45 | deg | 85.58 | 86.38 | 88.35 | 84.84 | schematic, drawn integrator extracted | met on the schematic |
| Bias start-up after a supply ramp | ≤ 20 | us | 9 | 8 | 9 | 9 | schematic, drawn integrator extracted | met on the schematic |
| Full Vr1 step, error from 400 ns to the end of the phase | ≤ 0.05 | % | 0.001313 | 0.004389 | 0.001013 | 0.002852 | schematic, drawn integrator extracted | met on the schematic |
| Short conversion error at -0.6 and +0.6 V, zero-input result subtracted | ≤ 5 | mV | 0 | 0 | 0 | 0 | schematic, drawn integrator extracted | met on the schematic |
| Short conversion error at -0.6 and +0.6 V, zero-input result subtracted, residue-corrected | ≤ 5 | mV | 1.716 | 1.594 | 1.658 | 2.06 | schematic, drawn integrator extracted | met on the schematic |
| Full 274-cycle conversion error at +0.45 V | ≤ 2 | mV | 0 |  |  |  | schematic, drawn integrator extracted | met on the schematic |
| Full 274-cycle conversion error at +0.45 V, residue-corrected | ≤ 2 | mV | 0.2622 |  |  |  | schematic, drawn integrator extracted | met on the schematic |
| Untrimmed input offset, mean and three sigma | -10 to 10 | mV | -4.316 to 6.7 (mean ± 3σ of 30) |  |  |  | schematic, drawn integrator extracted | met on the schematic |
| Supply current during conversion | ≤ 0.4 | mA | 0.09443 |  |  |  | schematic, drawn integrator extracted | met on the schematic |
| Result shift for a 100 mV supply step in a short conversion (stretch) | ≤ 2 | mV | 0 | 0 | 0 | 0 | schematic, drawn integrator extracted | met on the schematic (stretch) |
| Result shift for a 100 mV supply step in a short conversion, residue-corrected (stretch) | ≤ 2 | mV | 0.1759 | 0.1339 | 0.1104 | 0.2219 | schematic, drawn integrator extracted | met on the schematic (stretch) |
| INL over +-0.7 V after the test-mode K, K off by up to 20% | ≤ 0.8 | mV |  | 0.2747 | 0.2209 |  | model, block runs on the schematic cells and the drawn array | met on the schematic |
| INL stretch (stretch) | ≤ 0.4 | mV |  | 0.2747 | 0.2209 |  | model, block runs on the schematic cells and the drawn array | met on the schematic (stretch) |
| Model against transistors, short conversion combined result | ≤ 1 | LSB | 0.1248 | 0.1125 | 0 | 0 | transistors against the model | met on the schematic |
| Model against transistors, 128-cycle test-mode count | ≤ 2 | counts | 0 | 0 | 0 | 0 | transistors against the model | met on the schematic |
| Sequencer bench failures | ≤ 0 | failures | 0 |  |  |  | RTL in Icarus | met |
| Unknown outputs after reset | ≤ 0 | outputs | 0 |  |  |  | RTL in Icarus | met |
| Worst setup slack, slow and fast corners, 5% derate | ≥ 0 | ns | 285.2 |  |  |  | OpenROAD flow on sky130hd | met |
| Worst hold slack, slow and fast corners, 5% derate | ≥ 0 | ns | 0.2692 |  |  |  | OpenROAD flow on sky130hd | met |
| Routing violations | ≤ 0 | violations | 0 |  |  |  | OpenROAD flow on sky130hd | met |
| 128-cycle test-mode count against L·K from the drawn array's capacitors | ≤ 2 | counts | 0.2458 | 0.222 | 0.2578 | 0.2703 | schematic, drawn integrator extracted | met on the schematic |
| OTA DC gain, fast transistors at 125 C and 1.62 V, the crossing where it first fell short | ≥ 66 | dB |  |  |  | 67.28 | schematic, drawn integrator extracted | met on the schematic |
| Integrator leak per idle cycle at the largest preloaded residue, about 0.5 V, the swing of a conversion at full input | ≤ 420 | ppm | 131.9 | 142.0 | 295.4 | 137.1 | schematic, drawn integrator extracted | met on the schematic |
| K of every mismatch sample within 20% of nominal, the range over which the INL row holds | -20 to 20 | % | 2.518 to 3.077 (30 samples) |  |  |  | schematic, drawn integrator extracted | met |
| Comparator input offset under mismatch, mean and three sigma | -45 to 45 | mV | -36.88 to 37.28 (mean ± 3σ of 30) |  |  |  | schematic | met on the schematic |
| Non-overlap gap between the bottom-plate phases and the next phase | ≥ 3 | ns | 6.697 | 8.324 | 11.24 | 4.002 | schematic | met on the schematic |
| Input-bank switch states against the enable at phasegen's input: ins only while enabled, never with inx | ≤ 0 | states | 0 | 0 | 0 | 0 | schematic | met on the schematic |
| Wrong comparator decisions for a 1 mV input | ≤ 0 | errors | 0 | 0 | 0 | 0 | schematic | met on the schematic |

Drawn integrator (signoff/integrator.toml):

| Row | Limit | Unit | tt | ss_cold | ss_hot | ff_cold | Origin | Status |
|---|---|---|---|---|---|---|---|---|
| Input bank against DAC1 charge for equal steps on the extracted array, as the conversion error that it gives at 0.6 V | -2.5 to 2.5 | mV | -0.002975 | -0.002588 | -0.001647 | -0.003163 | extracted | met |
<!-- END RESULTS -->

The figures of the two INL rows, the specification's row and its stretch, are the worst of
six model runs at each slow corner, with K at 0.8, 1.0 and 1.2 times the extracted value
and the systematic offset moved by ±10 mV (the inl bench, benches/model.tcl). CI runs no K
between those three values, and the model's INL rises between them. Model runs outside CI
on 2026-12-22, of build/model/inl built at commit 51f027b with each slow corner's
parameters as this datasheet gives them (the OTA gain from the table above), K stepped by
0.001 from 0.098 to 0.148 and the offset at its systematic value and moved by ±10 mV, gave
a worst INL of 0.449 mV at ss_hot and 0.362 mV at ss_cold. At ss_hot the stretch limit of
0.4 mV fails for K from 0.140 to 0.142, 1.14 to 1.15 times the extracted value (0.407 to
0.449 mV, with the systematic offset), so the stretch row is met only at the three K values
that the bench runs, and signoff/pending lists it as inl_stretch_between_k. The 0.8 mV row
holds at every K of these runs.

## Mismatch

Thirty fixed-seed mismatch samples at tt (schematic cells with the extracted array, CI run
named under Results) give the following spreads.

| Quantity | Figure |
|---|---|
| Cin/Cr1 charge ratio, σ | 0.065%, 0.39 mV at 0.6 V (a gain error of the untrimmed result) |
| K, σ of its value | 0.14% |
| Untrimmed input offset, mean and 3σ | see the offset row |
| Comparator offset, σ | 12.4 mV at the integrator output, about 0.15 mV at the input at N = 256 |

The kit's cap_mim_m3_1 mismatch is 0.094% per 5 × 5 µm unit in these runs. The mismatch
bench steps each pin and reference alone, so the mean of its Cin/Cr1 ratio (-0.29%) holds
bus coupling that the differential charge-ratio bench cancels (-0.0005%), and only the
spread is a mismatch figure. The same holds for K: the mean of the mismatch bench's K holds
coupling, so its +2.5 to +3.1% above nominal over the 30 samples (the k_spread row) is not
the K that a die counts, and only the σ of 0.14% is a mismatch figure. The K error of a die
is removed by the test mode.

## Noise

ngspice has no periodic noise analysis and its devices are silent in a transient, so the
noise below is an estimate from .noise (make noise, benches/noise.sp). The OTA's output
noise in the integrating-phase network is integrated from 10 kHz to 10 GHz, referred to
the input by Ci/Cin = 3, and added to eight kT/C events a cycle (Cin and Cr1, both sides,
in both phases). A conversion averages N = 256 cycles.

| Corner | OTA output noise in p2 (µV rms) | kT/C a cycle at the input (µV rms) | Input-referred a cycle (µV rms) | A conversion, N = 256 (µV rms) |
|---|---|---|---|---|
| tt | 635 | 547 | 1983 | 124 |
| ss_cold | 481 | 482 | 1522 | 95 |
| ss_hot | 687 | 629 | 2155 | 135 |
| ff_cold | 601 | 482 | 1867 | 117 |

These figures come from `make noise` on 2026-12-21 at commit acf5e05 (schematic cells with
the drawn integrator's extraction). They take the OTA's noise at the output as if it all
stayed in Ci, which overstates it.

The quantization noise of the output step, 0.78 mV/√12, is 225 µV rms. Flicker noise below
10 kHz is left out of the estimate, and the incremental conversion's reset removes what it
would carry over from one conversion to the next.

## Curves

The curves are drawn by tools/plots.py (`make plots`) from the clean-clone CI run at
a59d118 named under Results.

![INL of the model against input](inl_model.png)

The model's INL at ss_hot after its own test mode, with the block parameters that the inl
bench took at that corner, K at its extracted value and the systematic offset alone. The
inl row's figure is the worst of six such runs, with K at 0.8, 1.0 and 1.2 times the
extracted value and the offset moved by ±10 mV.

![Transistors minus model over the input range](range_model.png)

Transistors minus model in lower-step quanta 2·K·Vr1/N, codes and residue-corrected
results, for full conversions (N = 256, M = 16) of 17 inputs over ±0.7 V at tt, placed off
the code centres. The run is `make range` of 2026-12-22 at commit ddc1438, outside CI: the
schematic cells with the drawn integrator's extraction against the model with the block
parameters that the same run took at tt (doc/range.rst holds its table). One input,
−0.6871 V, is beyond one quantum in the codes (−1.125 quanta) and stands there as a listed
miss. The residue-corrected results differ by −0.94 to −0.01 quanta, the transistors below
the model at every input.

![Integrator outputs during two short conversions](integrator_outputs.png)

The integrator's differential output and common mode on transistors at tt during the
conv_short bench's short conversions of +0.6 V and -0.6 V.

![OTA loop gain in both phases](ota_loop_gain.png)

The OTA's differential loop gain and phase at tt in the integrating (p2) and sampling (p1)
networks, with the drawn array's extraction (ota_ac bench).

![Drawn integrator core](integrator_layout.png)

The integrator core as drawn by layout/integrator.tcl: the common-centroid array of 28
MIM units in a ring of dummies, with the top-plate and bottom-plate switch banks above and
below it.
