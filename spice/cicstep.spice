.subckt cicstep vdd vss vinp vinn vrefp vrefn clk inen dac1en dac2en dac2fix dac2pol rst dout

* BIAS AND REFERENCE TAPS
xbias vdd vss vrefp vrefn nbias ncas pbias pcas cmref vcm vcmi ota_bias

* INTEGRATOR
xota vdd vss sump sumn outp outn cmc nbias ncas pbias pcas ota
xcmfb vdd vss outp outn cmc vcm cmref p1 p1b p2 p2b cmfb
xint vdd vss vinp vinn vrefp vrefn vcm vcmi sump sumn outp outn p1 p1b p2 p2b
+ ins insb inx inxb r1c r1cb r1h r1hb r1l r1lb r2c r2cb r2h r2hb r2l r2lb rsw rswb integrator

* QUANTIZER
* d is high when outn is above outp, so the feedback takes Vr1 off
xcmp vdd vss outn outp cclk d db comparator

* PHASES AND SWITCH CONTROLS
xphase vdd vss clk d db inen_i dac1en_i dac2en_i dac2fix_i dac2pol_i rst_i
+ p1 p1b p2 p2b p1d p2d ins insb inx inxb r1c r1cb r1h r1hb r1l r1lb r2c r2cb r2h r2hb r2l r2lb
+ rsw rswb cclk phasegen

* SEQUENCER INTERFACE
* Each level drives one latch input and dout one sequencer input, so the smallest buffer will do.
xbuf_inen inen vss vss vdd vdd inen_i sky130_fd_sc_hd__buf_1
xbuf_dac1en dac1en vss vss vdd vdd dac1en_i sky130_fd_sc_hd__buf_1
xbuf_dac2en dac2en vss vss vdd vdd dac2en_i sky130_fd_sc_hd__buf_1
xbuf_dac2fix dac2fix vss vss vdd vdd dac2fix_i sky130_fd_sc_hd__buf_1
xbuf_dac2pol dac2pol vss vss vdd vdd dac2pol_i sky130_fd_sc_hd__buf_1
xbuf_rst rst vss vss vdd vdd rst_i sky130_fd_sc_hd__buf_1
xbuf_d d vss vss vdd vdd dout sky130_fd_sc_hd__buf_1

.ends cicstep
