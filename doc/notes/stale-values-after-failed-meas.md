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
(benches/loop.ctl, sourced once a network), the leak samples (now benches/leak_samples.ctl,
where a lost sample withholds the figure) and the comparator offset search
(benches/comparator_offset.ctl). The figures of runs in which every meas succeeds are
unchanged.

The block readouts that were still inline in their decks had the same fault when they
moved into control files. Run on synthetic waveforms with an input left out:

- benches/comparator.sp printed errors = 0 with no d in the run, because the let that
  takes a decision failed and so did the if that counts a wrong one. With the clock cut
  before its last edge it printed errors = 1 and a decision time.
- benches/phasegen.sp added the bank-state parts into one vector line by line, so a run
  ending at 5.1 us left the mid-phase samples of cycle 5 unread and printed
  bank_wrong_states = 0.
- benches/startup.sp gave a sample that was not read the previous cycle's value.

Fix: benches/comparator.ctl counts the readings of every clock edge and withholds the
decision, error and kickback figures when any is missing. benches/phasegen.ctl keeps each
part of the state count in its own vector and adds them in a single let.
benches/startup_samples.ctl clears each sample and leaves no samples for a run short of
one, and benches/startup.ctl then prints nothing for that run and withholds settle_us.
