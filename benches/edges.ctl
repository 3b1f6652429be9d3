* level and decision edges for benches/channel_post.tcl
.control
set wr_singlescale
set wr_vecnames
wrdata edges.txt v(xdut.p2d) v(xdut.xphase.inen_l) v(xdut.xphase.dac1en_l) v(xdut.xphase.dac2en_l) v(xdut.xphase.rst_l) v(xdut.d)
.endc
