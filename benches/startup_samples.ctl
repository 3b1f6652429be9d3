* one sample a cycle for benches/startup.sp
.control
* samples i(vbias_meas), i(vota_meas) and the common mode of outp and outn once a cycle,
* late in p1 so that switching spikes stay out, over a run of stop seconds, into vectors
* bias_ua, ota_ua and cm_v, cycles long; a run with a sample that was not read leaves none
let cycles = floor(stop / 1e-6) - 1
let bias_ua = vector(cycles)
let ota_ua = vector(cycles)
let cm_v = vector(cycles)
let reads = 0
let cycle = 0
while cycle < cycles
  let at = cycle * 1e-6 + 450e-9
  * A failed meas keeps the old value of its vector, so each sample is cleared first.
  unlet sample_bias
  unlet sample_ota
  unlet sample_outp
  unlet sample_outn
  meas tran sample_bias find i(vbias_meas) at=$&at
  meas tran sample_ota find i(vota_meas) at=$&at
  meas tran sample_outp find v(outp) at=$&at
  meas tran sample_outn find v(outn) at=$&at
  let bias_ua[cycle] = 1e6 * sample_bias
  let ota_ua[cycle] = 1e6 * sample_ota
  let cm_v[cycle] = (sample_outp + sample_outn) / 2
  let reads = reads + (sample_bias gt -1e30) * (sample_ota gt -1e30) * (sample_outp gt -1e30) * (sample_outn gt -1e30)
  let cycle = cycle + 1
end
if reads < cycles
  echo "startup: $&reads of $&cycles samples read"
  unlet bias_ua
  unlet ota_ua
  unlet cm_v
end

* ngspice loads a sourced file as a circuit of its own, and the deck's next run would
* simulate that empty circuit, so the file removes it here.
remcirc
.endc
