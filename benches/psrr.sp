Meyer detector supply rejection at 1 MHz
Vdd vdd 0 dc {vdd} ac 1
Vss vss 0 0
Vrf rfsrc 0 0
Rsrc rfsrc rfin 50
xdut rfin outp outn vdd vss meyer_detector
Cloadp outp vss 1p
Cloadn outn vss 1p

.control
ac lin 1 1meg 1meg
let rejection = -20 * log10(mag(v(outp) - v(outn)))
let single = -20 * log10(mag(v(outp)))
echo "psrr_db = $&rejection"
echo "single_ended_db = $&single"
.endc
.end
