# cmc railed in the loop-gain benches

In AC benches the switched-capacitor CMFB leaves cmc with no DC path. A 1 TΩ resistor to
cmref was overridden by the leakage of the off CMFB switches, and the outputs railed.

Fix: every floating node of the AC benches gets its DC level through a 1 GH inductor, which
is open above a few hertz, and cmc is held at the switched-capacitor steady state
(vocm + cmref - vcm) through such an inductor. The inductor path also made a false crossing
at very low frequency in the p1 common-mode loop, so the crossover is taken at the last
falling crossing.
