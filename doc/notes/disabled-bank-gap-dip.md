# Disabled-bank controls dip in every gap

With DAC1 or DAC2 disabled, r1c and r2c fall low in every non-overlap gap, because p1d has
fallen and p2d has not yet risen. The bottom plate reconnects to the same level, so no
charge moves. It follows from the control equations and is left as it is. A disabled
input bank no longer dips, because inx stays high for as long as it is disabled.

Measurement: the phasegen bench counts only the p2 edge of such a control in a disabling
cycle, and the channel decks time the latched levels and d, not these controls.
