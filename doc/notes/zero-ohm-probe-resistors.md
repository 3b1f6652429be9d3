# Zero-ohm links upset the common-mode loop bench

When cmfb_loop was moved from a retyped capacitor network to the integrator cell itself,
its operating point came out with VCMI at 0.14 V, VCM at 0.60 V and the output common mode
at 0.60 V, with 20 µA flowing into each summing node through its 1 GH bias inductor and
nowhere out (a development run at tt, not kept).

Cause: the bench joined the summing nodes to the OTA gates with 0 Ω resistors, which
ngspice sets to 1e-12 Ω. Beside the 1 GH inductors and the larger network, the matrix was
ill-conditioned and the solver returned a wrong operating point without a warning of
non-convergence.

Fix: the OTA gates sit directly on the summing nodes. The operating point is back at
VCMI 0.500 V and an output common mode of 0.802 V, as in ota_ac.
