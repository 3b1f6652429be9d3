vsupply vdd 0 1.8
rsupply_load vdd 0 18k
vinp_source vinp 0 1.15
rinp_load vinp 0 1.15meg
vinn_source vinn 0 0.45
iinn_load vinn 0 pulse(0 100n 0.2u 1n 1n 499n 1u)
vrefp_source vrefp 0 1.2
rrefp_load vrefp 0 100k
vrefn_source vrefn 0 0.4
irefn_load 0 vrefn 10u
