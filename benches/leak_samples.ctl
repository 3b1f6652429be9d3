* residue and summing-node error samples for benches/leak.sp
.control
* reads y = outn - outp and the summing-node error sump - sumn at the end of the idle p2 of
* cycles 6 to 15, stores them in vectors residues and errors from index count on, raises
* count by the samples read, and prints the residue held at the end of run run
let y = v(outn) - v(outp)
let error = v(sump) - v(sumn)
let cycle = 6
while cycle < 16
  let at = cycle * 1e-6 + 0.99e-6
  * A sample whose meas failed is not counted, because the let that counts it fails.
  unlet y_end
  unlet error_end
  meas tran y_end find y at=$&at
  meas tran error_end find error at=$&at
  let residues[count] = y_end
  let errors[count] = error_end
  let count = count + (y_end gt -1e30) * (error_end gt -1e30)
  let cycle = cycle + 1
end
* the residue held at the last sample, printed only when that sample was read
unlet held_mv
let held_mv = 1000 * y_end
if length(held_mv) > 0
  echo "residue_mv_$&run = $&held_mv"
end

* ngspice loads a sourced file as a circuit of its own, and the deck's next run would
* simulate that empty circuit, so the file removes it here.
remcirc
.endc
