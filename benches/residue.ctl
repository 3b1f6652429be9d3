* integrator residue for the channel benches
.control
* reads the outputs at the time in vector residue_at, the end of the conversion's last p2
* (the idle reset clears them one cycle later), and refers their difference to the input
* through Ci/Cin = 3 (input-referred volts times cycles)
* A failed meas keeps the old value of its vector, so the readings of a previous
* conversion are cleared first and a failed reading leaves no residue.
unlet residue_outp
unlet residue_outn
unlet residue
meas tran residue_outp find v(xdut.outp) at=$&residue_at
meas tran residue_outn find v(xdut.outn) at=$&residue_at
let residue = 3 * (residue_outn - residue_outp)
.endc
