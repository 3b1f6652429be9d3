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

* OPERATING POINT OF THE COMMON-MODE LOOP
* cmc has no DC path, so the operating point leaves it near ground and the outputs at the
* supply, and the switched-capacitor loop then needs about 8 us to pull them back (1.45 V
* at the first DAC1 step at ff, 125 C, 1.62 V). The outputs and cmc start where the loop
* settles instead: VCM, and cmc at cmref (0.765 V at tt and at ss_hot), which leaves the
* coupling capacitors with VCM - cmref, as the CMFB's own refresh does.
.ic v(xdut.outp)=0.8 v(xdut.outn)=0.8 v(xdut.cmc)=0.765
