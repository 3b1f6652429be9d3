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

The probe readings of benches/ota_ac.sp and benches/cmfb_loop.sp had the same fault.
Each deck sets vb, va, ib and va_shunt for one network, sources benches/loop.ctl, and then
sets them again for the other. tests/probe.test runs the decks' own lines on networks of
known loop gain, and with a node or the probe of the second network left out, its lets
failed and loop.ctl reused the first network's readings. ota_ac.sp printed a sampling
crossover of 3.51 MHz and 42.3 degrees without xprn1, and 4.82 MHz and 22.7 degrees
without the node gn1, against 4.25 MHz and 25.3 degrees for the loop in place.
cmfb_loop.sp printed 3.17 MHz and 65.0 degrees for p1 without xprc1.

Fix: benches/loop.ctl removes the four readings and the vectors it takes from them at its
end, so every network must set its own. tests/ota_ac.test, which sourced the file twice on
one set of readings, now sets them for each network. The figures of ota_ac and cmfb_loop
at tt and the loop gain curves are unchanged.
