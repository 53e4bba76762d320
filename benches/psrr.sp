Meyer detector supply rejection at 1 MHz
Vdd vdd 0 dc {vdd} ac 1
Vss vss 0 0
Vrf rfsrc 0 0
Rsrc rfsrc rfin 50
xdut rfin outp outn vdd vss meyer_detector
Cloadp outp vss 1p
Cloadn outn vss 1p
* Seed PB at its live level (0.64 to 0.69 V over the corners). From all nodes at zero, gmin and source
* stepping both failed on an ss_cold mismatch sample, and a failed operating point stops the run with an error.
.nodeset v(xdut.pb)=0.66
* Solve the operating point with the sparse solver. Under KLU it stopped on a singular matrix at
* the filter's input node for 2 of 300 ss_cold mismatch samples, which the sparse solver solves.
.option sparse

.control
ac lin 1 1meg 1meg
let rejection = -20 * log10(mag(v(outp) - v(outn)))
let single = -20 * log10(mag(v(outp)))
echo "psrr_db = $&rejection"
echo "single_ended_db = $&single"
.endc
.end
