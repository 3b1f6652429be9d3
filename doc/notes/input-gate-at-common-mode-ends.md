# The input gate at the ends of the common-mode range

Each pin reaches its bottom plate through an LVT transmission gate, an NMOS of 2/0.15 µm
driven by ins and a PMOS of 3/0.35 µm driven by insb. At 0.9 V common mode with +0.35 V a
side the positive pin sits at 1.25 V, and at 0.7 V with -0.35 V a side the negative pin
sits at 0.35 V. At ss_cold the NMOS has 0.37 V of gate drive at the first, before its body
effect, and the PMOS as little at the second.

## Resistance of the gate

A development run on 2026-12-22 (a scratch deck with plain ngspice on the kit's combined
models, not kept) put 1 mV across each device of the gate as drawn in the integrator
schematic, gates at the rails and bodies at vss and vdd, and swept the pin from 0.3 to
1.3 V. Resistances in kΩ:

| Pin (V) | NMOS, ss_cold | PMOS, ss_cold | Gate, ss_cold | Gate, tt | Gate, ff_cold |
|---|---|---|---|---|---|
| 0.35 | 0.53 | 888,000 | 0.53 | 0.47 | 0.30 |
| 0.55 | 0.87 | 4.5 | 0.73 | 0.60 | 0.34 |
| 0.80 | 10.1 | 21.5 | 6.9 | 0.96 | 0.44 |
| 0.85 | 36.4 | 12.7 | 9.4 | 1.11 | 0.47 |
| 1.05 | 35,500 | 4.2 | 4.2 | 2.5 | 0.74 |
| 1.25 | 788,000 | 2.5 | 2.5 | 2.4 | 1.6 |

- One device is off at each end at ss_cold, as expected, but the other is then at its
  strongest. The gate is weakest in the middle, at 0.85 V, where both devices are weak.
- With the sampled capacitance of about 197 fF at ss_cold (loading table of the datasheet)
  the worst time constant is under 2 ns, against some 480 ns of p1 with ins on.

## Conversions

The short conversions of 0, +0.7 and -0.7 V at 0.7 and 0.9 V common mode
(benches/common_mode_low.sp and common_mode_high.sp) gave the exact codes at ss_cold and
ff_cold, with residue-corrected errors within 2.1 mV and within 0.21 mV of each other at
one corner (doc/crossings.rst).

## Ringing on the bottom plates

The first form of the decks printed each pin's difference from its bottom plate 1 ns
before clk falls. It read 9 to 22 µV at 0.7 V and 56 to 110 µV at 0.9 V. A rerun of the
deck that `signoff sim` had composed for common_mode_high at ss_cold, cut at 121 µs,
printed the negative side's difference at every time point over the last 200 ns of p1 in
cycle 33. It changed sign at every point, +112.5, -112.4, +112.3 µV and so on, 20 ns
apart, and lost under 0.1% a point, while VCMI stayed within 2 µV of 500.16 mV.

That is the trapezoidal rule on a node whose time constant is far below the 20 ns step cap,
where it rings with a factor close to -1 a step and hardly decays. The sample has settled,
and what the solver carries on the node is not a circuit figure. The decks now print the
mean difference over those 200 ns, in which the alternation cancels. It is 0.02 µV or less
at both common modes and both corners.
