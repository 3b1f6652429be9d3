# Bias resistors at a width the kit does not draw

Every res_high_po in ota_bias (RB, RN, RP and the tap string RT1 to RT8) was sized at
W = 1 µm. The kit draws res_high_po only at 0.35, 0.69, 1.41, 2.85 and 5.73 µm, so none of
these resistors could be laid out as simulated.

Fix: they are now the kit's res_high_po_1p41 devices, with L chosen so that each resistance
at tt is what it was at 1 µm.

In the models that signoff loads, res_high_po_1p41 is res_high_po at w = 1.41 µm. Its
resistance is a head term for both contact ends plus a body term:

    R = 345.83 Ω × 1 µm / (weff + 0.1558 µm) + 325 Ω × (L + 0.247 µm) / weff

with weff = W - 0.001 µm at tt, where the poly width shift is zero. The head is 299.5 Ω at
1 µm and 221.0 Ω at 1.41 µm. Setting the two sums equal gives
L' = 1.4104 × (L + 0.247 µm) + 0.340 µm - 0.247 µm, rounded to 0.01 µm. The body's
temperature coefficient is referred to 30 C and the head has none, so the match is checked
at 27 C in ngspice rather than trusted from the formula.

| Resistor | Was (W / L, µm) | Now (L at 1.41 µm) | R before, tt (kΩ) | R now, tt (kΩ) |
|---|---|---|---|---|
| RB | 1 / 55 | 78.01 | 18.245 | 18.244 |
| RN, RP | 1 / 180 | 254.32 | 58.849 | 58.850 |
| RT1 to RT8 | 1 / 25 | 35.70 | 8.500 | 8.500 |

The resistances come from an operating point with 0.1 V across each device, with the tt
header that signoff writes. Away from tt the two widths do not track exactly, because the
head takes a smaller share at 1.41 µm and the poly width shift counts for less. The
schematic ota_ac figures moved by under 1% at the slow and fast corners (unity-gain
frequency 90.5 to 89.7 MHz at ss_cold, 151.9 to 152.4 MHz at ff_cold), and start-up at
ff_cold reads 4.7 µs. The wider poly also roughly doubles each resistor's capacitance to
the substrate.
