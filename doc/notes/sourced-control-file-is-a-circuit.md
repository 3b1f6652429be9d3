# A sourced control file becomes the current circuit

ngspice loads a file given to source as a deck of its own, even one that holds only a
title and a control section, and makes it the current circuit. Any analysis after the
source then runs on that empty circuit. When the start-up settling search moved from
benches/startup.sp into benches/startup.ctl, which the deck sources between its two
supply ramps, the second ramp failed with "parameter 'ramp' not found" and the bench
printed 37 us for every signal.

Fix: benches/startup.ctl ends with remcirc, which removes its own circuit and leaves the
deck's current again. tests/startup.test runs an operating point of its own circuit after
the file to hold this. The sampling files benches/startup_samples.ctl and
benches/leak_samples.ctl are sourced between runs as well and end the same way, which
tests/startup.test and tests/leak.test hold with a second run after them. The other control
files are sourced after the last analysis of their decks, where it does not matter.

Because the deck's circuit is current again after these files, rusage time at the end of
benches/startup.sp and ahead of benches/leak.ctl in benches/leak.sp reads the CPU time of
both runs.
