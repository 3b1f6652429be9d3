# unlet and the const plot

A vector made with let before the first analysis of a deck lives in the const plot. Later
lets from an analysis plot change that vector in place, but unlet only searches the
current plot, so it leaves the vector as it was, with no error. benches/startup.ctl
withholds settle_us for a run without samples by removing it, and at first the deck still
printed the settle time of the earlier run.

Fix: benches/startup.ctl removes settle_us from the current plot and again from the const
plot (setplot const, unlet, then setplot back). tests/startup.test holds this with a second
run that stops short of its last samples.
