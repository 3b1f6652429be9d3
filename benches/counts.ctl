* count readout for the channel benches
.control
* reads upper, lower and done_level at the time in vector at, against the threshold in half
let upper = 0
let lower = 0
let bit = 0
while bit < 12
  meas tran count_bit find v(u$&bit) at=$&at
  let upper = upper + 2^bit * (count_bit gt half)
  let bit = bit + 1
end
meas tran count_bit find v(u11) at=$&at
let upper = upper - 4096 * (count_bit gt half)
let bit = 0
while bit < 6
  meas tran count_bit find v(l$&bit) at=$&at
  let lower = lower + 2^bit * (count_bit gt half)
  let bit = bit + 1
end
meas tran count_bit find v(l5) at=$&at
let lower = lower - 64 * (count_bit gt half)
meas tran done_level find v(done) at=$&at
.endc
