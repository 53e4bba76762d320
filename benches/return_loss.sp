Meyer detector input return loss at 2.4 GHz
* The input impedance is the ratio of the voltage at RFIN to the current from the 50 ohm
* source, and the return loss is -20 log10 |(Zin - 50) / (Zin + 50)|.
Vdd vdd 0 {vdd}
Vss vss 0 0
Vrf rfsrc 0 dc 0 ac 1
Rsrc rfsrc rfin 50
xdut rfin outp outn vdd vss 0 meyer_detector
Cloadp outp vss 1p
Cloadn outn vss 1p
.nodeset v(xdut.pb)=0.66

.control
ac lin 1 2.4g 2.4g
let zin = v(rfin) / ((v(rfsrc) - v(rfin)) / 50)
let gamma = (zin - 50) / (zin + 50)
let return_loss = -20 * log10(mag(gamma))
let zin_real = real(zin)
let zin_imag = imag(zin)
echo "return_loss_db = $&return_loss"
echo "zin_real_ohm = $&zin_real"
echo "zin_imag_ohm = $&zin_imag"
.endc
.end
