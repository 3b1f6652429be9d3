* startup: bias start-up from a 100 us supply ramp

* SUPPLY AND REFERENCES
vsup vsupply 0 pwl(0 0 100u {vdd})
rsup vsupply vdd 1
vrp vrp_src 0 1.2
rrp vrp_src vrefp 10
vrn vrn_src 0 0.4
rrn vrn_src vrefn 10

xbias vdd 0 vrefp vrefn nbias ncas pbias pcas cmref vcm vcmi ota_bias

* OTA in reset, summing nodes on VCMI and outputs shorted
vmeas vdd vdd_ota 0
xota vdd_ota 0 vcmi vcmi outp outn cmc nbias ncas pbias pcas ota
rshort outp outn 1k
xcm vdd 0 outp outn cmc vcm cmref vdd p1b 0 p2b cmfb
rp1b p1b 0 100
rp2b p2b vdd 100
rcmc cmc cmref 1meg

.control
set num_threads=1
tran 50n 200u
let iota = i(vmeas)*1e6
meas tran ifinal find iota at=200u
let err = abs(iota-ifinal)/ifinal
meas tran tlast when err=0.01 cross=last
let ifin = ifinal
echo "iota_final_ua = $&ifin"
if ifinal > 10
  let settle_us = (tlast-100e-6)*1e6
  if settle_us < 0
    let settle_us = 0
  end
else
  let settle_us = 1000
end
echo "settle_us = $&settle_us"
.endc
.end
