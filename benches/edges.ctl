* level and decision edges for benches/channel_post.tcl
.control
set wr_singlescale
set wr_vecnames
wrdata edges.txt v(xdut.p2d) v(xdut.inen_i) v(xdut.dac1en_i) v(xdut.dac2en_i) v(xdut.rst_i) v(xdut.d)
.endc
