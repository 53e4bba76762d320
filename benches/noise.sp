Meyer detector differential output noise with no RF input
* RFIN is terminated by its 50 ohm source, whose noise is counted
Vdd vdd 0 {vdd}
Vss vss 0 0
Vrf rfsrc 0 dc 0 ac 1
Rsrc rfsrc rfin 50
xdut rfin outp outn vdd vss 0 meyer_detector
Cloadp outp vss 1p
Cloadn outn vss 1p
* Seed PB at its live level (0.64 to 0.69 V over the corners). From all nodes at zero, gmin and source
* stepping both failed on an ss_cold mismatch sample, and a failed operating point stops the run with an error.
.nodeset v(xdut.pb)=0.66
* Seed OP, ON and the outputs too, as the law bench does, whose noise analysis found no operating
* point from PB alone in CI at ss_cold on one extraction of the top cell.
.nodeset v(xdut.op)=0.375 v(xdut.on)=0.375 v(outp)=0.375 v(outn)=0.375
* Use the sparse solver, because ngspice refuses a noise analysis under the configuration's KLU solver.
.option sparse
* Raise the pivot threshold, as the law bench does (design review row 95)
.option pivrel=0.1

.control
* Integrate OUTP - OUTN from 1 kHz to 10 MHz
noise v(outp, outn) vrf dec 20 1k 10meg
setplot noise2
* onoise_total is already in volts rms
let total = onoise_total * 1e6
echo "noise_uv = $&total"
.endc
.end
