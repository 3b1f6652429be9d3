# Disabled input bank followed the pins

With ins = p1d + p2d·!inen, a disabled input bank returned its bottom plates to the pins
in every p2. During the handover, step 2, the test mode and idle, a multiplexer step or
pin noise then moved charge through the bank and counted into the result and into K.

Fix: the bank is on the pins only in p1 and only while it is enabled, and its bottom
plates are shorted together in p2 and for as long as it is disabled:

- ins = p1d·inen_l
- inx = p2d·inen_l + !inen_l

The phasegen bench prints bank_wrong_states, which counts ins on while the latched
inen is low, ins and inx both above 10% of the supply, wrong mid-phase states and extra
edges on either line. It reads 0 at tt, ss_cold, ss_hot and ff_cold on the redrawn
schematic, and 3005 at tt on the previous netlist.
