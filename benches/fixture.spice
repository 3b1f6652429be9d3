.param tstep=1 dvdd=0

* SUPPLY
vsupply vdd_source 0 pwl(0 {vdd} {tstep} {vdd} {tstep+10n} {vdd+dvdd})
rsupply vdd_source vdd 0.5
csupply vdd 0 100p

* REFERENCES
* a reference buffer of about 20 ohm with its own decoupling
vrefp_source vrefp_source 0 1.2
rrefp vrefp_source vrefp 20
crefp vrefp 0 20p
vrefn_source vrefn_source 0 0.4
rrefn vrefn_source vrefn 20
crefn vrefn 0 20p
