Meyer detector supply rejection at 1 MHz
Vdd vdd 0 dc {vdd} ac 1
Vss vss 0 0
Vrf rfsrc 0 0
Rsrc rfsrc rfin 50
xdut rfin outp outn vdd vss 0 meyer_detector
Cloadp outp vss 1p
Cloadn outn vss 1p
* Seed PB at its live level (0.64 to 0.69 V over the corners). From all nodes at zero, gmin and source
* stepping both failed on an ss_cold mismatch sample, and a failed operating point stops the run with an error.
.nodeset v(xdut.pb)=0.66
* Seed OP, ON and the outputs at their live level too. From PB alone the operating point of 2 of
* 300 ss_cold mismatch samples stopped on a singular matrix at the filter's input node, and with
* these nodesets they converge. Keep KLU: the sparse solver failed other samples even with them.
.nodeset v(xdut.op)=0.375 v(xdut.on)=0.375 v(outp)=0.375 v(outn)=0.375

.control
ac lin 1 1meg 1meg
let rejection = -20 * log10(mag(v(outp) - v(outn)))
let single = -20 * log10(mag(v(outp)))
echo "psrr_db = $&rejection"
echo "single_ended_db = $&single"
.endc
.end
