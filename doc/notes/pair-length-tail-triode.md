# Long input pair pushed the tail into triode

In development runs, a 32/8 µm input pair at 20 µA ran in strong inversion (gm/Id about 4), and its source sat
so high that the PMOS tail left saturation at 1.62 V. The CMFB then needed cmc up to 80 mV
away from cmref, and the output common mode moved with it.

Fix: a pair of W/L 24 with the tail at L = 4 and the main sink retrimmed. The output common
mode is now 0.795 to 0.806 V over the four corners (ota_ac, schematic, CI run of
2026-12-20).
