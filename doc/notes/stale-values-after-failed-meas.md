# Stale values after a failed meas

A meas that fails (a missing node, or a time past the end of the run) leaves its vector
as it was, and a let that reads a missing vector fails and leaves its own target as it
was. Where a control file reads in a loop, or is sourced more than once, the previous
value then stands in for the one that was never read.

The tests of the readouts found this in two files at commit 0b2c112:

- benches/counts.ctl read upper = 13 for a pattern of 5 when u3 was not in the run, since
  count_bit still held the bit below it, and a reading 20 us past the end of a run gave
  the previous reading again, with done_level high.
- benches/residue.ctl gave the previous conversion's residue for a reading past the end.

Fix: each file now clears its vectors with unlet before every meas. counts.ctl counts the
bits and done that it read and sets done_level to 0 when any is missing, which every
caller already treats as a conversion that was not done, so the row figure is withheld.
residue.ctl leaves no residue. The same clearing went into the loop-gain crossing
(benches/loop.ctl, sourced once a network), the leak samples (benches/leak.sp, where a
lost sample now withholds the figure) and the comparator offset search
(benches/comparator_offset.ctl). The figures of runs in which every meas succeeds are
unchanged.
