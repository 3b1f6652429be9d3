# Sheet redraw: a rail split into three nets

The levelbuf and phasegen sheets connected every device by net labels. A first redraw of
levelbuf with wires on 2026-12-22 split the vdd rail into three nets, and the build step
stopped on it. That drawing was reverted without a record of its cause. A group of wires
that carries no label or port of its net gets a net name of its own from xschem, which
splits a rail in this way.

Fix: every group of connected wires carries one label or port of its net's name, and the
redrawn sheets were checked against the netlists written before the redraw. At 823d119 the
netlists of both sheets are the same as before, apart from the sheet path in the comment
line. Two traps came up on the way:

- xschem connects a pin or label that lies anywhere on a wire, not only at its ends, so a
  wire must never run over a pin of another net.
- The body pin of the kit's transistors sits on the vertical line between source and
  drain, so source and drain wires leave the device vertically and the body keeps its label.
