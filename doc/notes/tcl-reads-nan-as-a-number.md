# Tcl reads nan as a number

benches/model.tcl kept every "name = value" line whose value passed
string is double -strict, which Tcl 8.6 grants to nan, inf and hexadecimal integers. A
comparison with nan is false, so an INL run that printed inl_fit_mv = nan would have
dropped out of the worst of the six runs without a failure.

Fix: read_figures in benches/model.tcl takes only finite decimal numbers. Any other value,
or a name printed twice with two values, is kept as garbled, and figure fails on it.
tests/model.test holds this with garbled, nan and doubled lines.
