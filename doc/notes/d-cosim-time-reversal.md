# d_cosim reported time reversal

In development runs with a d_cosim delay of 10 ps, ngspice printed "time reversal" errors from the Icarus shim
about 28 times a run, and signoff voids a run on any ngspice error. A step that crosses a
clock edge is cut back and lands a few picoseconds behind the Icarus time.

Fix: delay = 1n, which is also a plausible clock-to-output time. No message since.
