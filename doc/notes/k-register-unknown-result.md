# Unknown result before the first K write

In an Icarus run of tester/harness.sv around rtl/sequencer.sv at commit 22c71b1, result read
all x after a test-mode run when no K word had been written since power-up. k_reg has no
reset, so the calibration survives rst_n, and the end of every run forms
(upper <<< 12) + lower·k_reg. An unknown k_reg makes the product unknown even when lower is
0, as it always is in the test mode, so the test-mode result of 4096·count never shows
until a word has been written.

Fix: the sequencer now forms the test-mode result as upper <<< 12 alone (commit ef19aab),
so the count is known on result before any word is written. The tester still reads the
count on upper. A conversion before the first K write still gives an unknown result in
simulation (an arbitrary word in silicon), so the K word must be written after power-up.
