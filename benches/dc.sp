Meyer detector operating point with no RF input
Vdd vdd 0 {vdd}
Vss vss 0 0
Vrf rfsrc 0 0
Rsrc rfsrc rfin 50
xdut rfin outp outn vdd vss meyer_detector
Cloadp outp vss 1p
Cloadn outn vss 1p
* Seed PB at its live level (0.64 to 0.69 V over the corners). From all nodes at zero, gmin and source
* stepping both failed on an ss_cold mismatch sample, and a failed operating point stops the run with an error.
.nodeset v(xdut.pb)=0.66

.control
op
let current = -i(vdd) * 1e6
let offset = (v(outp) - v(outn)) * 1e3
echo "supply_current_ua = $&current"
echo "offset_mv = $&offset"
.endc
.end
