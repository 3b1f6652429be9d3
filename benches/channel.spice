xdut vdd 0 vinp vinn vrefp vrefn clk p1 inen dac1en dac2en dac2fix dac2pol rst dout cicstep
xseq vdd 0 p1 rst_n start tm short dout inen dac1en dac2en dac2fix dac2pol rst busy done
+ u0 u1 u2 u3 u4 u5 u6 u7 u8 u9 u10 u11 l0 l1 l2 l3 l4 l5 sequencer_io

* CLOCK
* 1 MHz, rising edges from 1 us
vclk clk_source 0 pulse(0 {vdd} 1u 1n 1n 499n 1u)
rclk clk_source clk 100

* POWER-ON RESET
vrst_n rst_n_source 0 pwl(0 0 0.5u 0 0.501u {vdd})
rrst_n rst_n_source rst_n 1k
