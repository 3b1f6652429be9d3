# NMOS cascodes out of saturation at 125 C and 1.62 V

The crossings run (make crossings, 2026-12-21, schematic) gave an OTA DC gain of 65.4 dB
at ff, 125 C, 1.62 V with low resistors and capacitors, and 63.4 dB at ss, 125 C, 1.62 V
with low resistors and capacitors, against the specification's 66 dB. The four sign-off
corners were between 73.3 and 75.3 dB.

Cause: low-resistance poly raises the beta multiplier's current, and 125 C raises every
Vdsat. The NMOS cascodes (4/1 µm LVT) were left with 0.24 V across them against a Vdsat of
0.19 V, too close to the edge for their output resistance. The tail PMOS also sits at its
edge there, but it sets the common-mode rejection, not the differential gain.

Fix: the NMOS cascodes and their bias replica MN5 go to 8/1 µm together, so the folding
node stays where RN puts it and Vdsat falls by about 50 mV. The gain is now 67.3 dB and
67.9 dB at the two crossings (make crossings, 2026-12-21) and 74.6 to 76.2 dB at the
sign-off corners (clean-clone CI run of 2026-12-21), schematic cells with the extracted
integrator, with the phase margins moving by less than 1.5 degrees. Widening the tail instead doubled its current,
because it mirrors pbias, and railed the outputs.
