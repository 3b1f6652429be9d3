* supply current for benches/supply.sp
.control
* averages the current drawn from vsupply over the 20 cycles from 5 us
* A failed meas keeps the old value of its vector, so it is cleared first and a current
* that could not be read leaves no figure.
unlet i_average
unlet idd_ma
meas tran i_average avg i(vsupply) from=5u to=25u
let idd_ma = -1000 * i_average
let current_good = 0
let current_good = abs(idd_ma) lt 1e6
if current_good
  echo "idd_ma = $&idd_ma"
end
.endc
