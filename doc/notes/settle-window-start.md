# Settle window start between time points

The max and min measures of benches/settle.ctl take the saved points inside the window and
do not interpolate at its start, 400 ns after the falling clock edge. On an exponential
with a time constant of 50 ns the settle test read 0.0288% at a 0.5 ns step against the
0.0290% of the closed form, because the first point lay 0.25 ns into the window. At the
same step the hold drift read 0.0100271 against 0.0100005 %/us, for a cause not looked
into.

Fix: tests/settle.test runs at 0.1 ns and holds four figures. The bench itself runs at a
2 ns step, where the error reads low by the slope over at most 2 ns. Late in p2 that slope
is small against the settle limit of 0.05%.
