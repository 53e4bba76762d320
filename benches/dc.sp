Meyer detector operating point with no RF input
Vdd vdd 0 {vdd}
Vss vss 0 0
Vrf rfsrc 0 0
Rsrc rfsrc rfin 50
xdut rfin outp outn vdd vss meyer_detector
Cloadp outp vss 1p
Cloadn outn vss 1p

.control
op
let current = -i(vdd) * 1e6
let offset = (v(outp) - v(outn)) * 1e3
echo "supply_current_ua = $&current"
echo "offset_mv = $&offset"
.endc
.end
