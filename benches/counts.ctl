* count readout for the channel benches
.control
* reads upper, lower and done_level at the time in vector at, against the threshold in half
* A failed meas keeps the old value of its vector, so each bit is cleared before its meas
* and counted after it. A reading that misses a bit, or done, comes back with done_level
* at 0, which every caller takes as a conversion not done.
let upper = 0
let lower = 0
let count_reads = 0
let bit = 0
while bit < 12
  unlet count_bit
  meas tran count_bit find v(u$&bit) at=$&at
  let upper = upper + 2^bit * (count_bit gt half)
  let count_reads = count_reads + (count_bit gt half) + (count_bit le half)
  let bit = bit + 1
end
unlet count_bit
meas tran count_bit find v(u11) at=$&at
let upper = upper - 4096 * (count_bit gt half)
let count_reads = count_reads + (count_bit gt half) + (count_bit le half)
let bit = 0
while bit < 6
  unlet count_bit
  meas tran count_bit find v(l$&bit) at=$&at
  let lower = lower + 2^bit * (count_bit gt half)
  let count_reads = count_reads + (count_bit gt half) + (count_bit le half)
  let bit = bit + 1
end
unlet count_bit
meas tran count_bit find v(l5) at=$&at
let lower = lower - 64 * (count_bit gt half)
let count_reads = count_reads + (count_bit gt half) + (count_bit le half)
unlet done_level
meas tran done_level find v(done) at=$&at
let count_reads = count_reads + (done_level gt half) + (done_level le half)
if count_reads < 21
  let done_level = 0
end
.endc
