.subckt sequencer_io vdd vss p1 rst_n start tm short d
+ inen dac1en dac2en dac2fix dac2pol rst busy done
+ u0 u1 u2 u3 u4 u5 u6 u7 u8 u9 u10 u11 l0 l1 l2 l3 l4 l5

* INPUT BRIDGES
* The channel's p1 from phasegen drives the clock input.
ain [p1 rst_n start tm short d] [p1_d rst_n_d start_d tm_d short_d d_d] sequencer_in
.model sequencer_in adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p)

* SEQUENCER
* The compiled RTL is found through $ROOT, which signoff sets to the project's
* root, because every deck runs in its own folder.
acore [p1_d rst_n_d start_d tm_d short_d d_d]
+ [inen_d dac1en_d dac2en_d dac2fix_d dac2pol_d rst_d busy_d done_d
+ u0_d u1_d u2_d u3_d u4_d u5_d u6_d u7_d u8_d u9_d u10_d u11_d l0_d l1_d l2_d l3_d l4_d l5_d]
+ sequencer_core
.model sequencer_core d_cosim(simulation="ivlng"
+ sim_args=["$ROOT/build/rtl/sequencer.vvp"] delay=1n)

* OUTPUT BRIDGES
aout [inen_d dac1en_d dac2en_d dac2fix_d dac2pol_d rst_d busy_d done_d
+ u0_d u1_d u2_d u3_d u4_d u5_d u6_d u7_d u8_d u9_d u10_d u11_d l0_d l1_d l2_d l3_d l4_d l5_d]
+ [inen dac1en dac2en dac2fix dac2pol rst busy done
+ u0 u1 u2 u3 u4 u5 u6 u7 u8 u9 u10 u11 l0 l1 l2 l3 l4 l5]
+ sequencer_out
.model sequencer_out dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=200p t_fall=200p)
.ends
