.subckt cicstep vdd vss vinp vinn vrefp vrefn clk p1 inen dac1en dac2en dac2fix dac2pol rst dout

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
* p1 clocks the sequencer, so its levels move after p2d has fallen and reach phasegen's
* gates without latches. Each level and dout drive a few gate inputs through a levelbuf.
xbuf_inen vdd vss inen inen_i levelbuf
xbuf_dac1en vdd vss dac1en dac1en_i levelbuf
xbuf_dac2en vdd vss dac2en dac2en_i levelbuf
xbuf_dac2fix vdd vss dac2fix dac2fix_i levelbuf
xbuf_dac2pol vdd vss dac2pol dac2pol_i levelbuf
xbuf_rst vdd vss rst rst_i levelbuf
xbuf_d vdd vss d dout levelbuf

.ends cicstep
