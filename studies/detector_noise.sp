Meyer detector differential output noise with no RF input
* RFIN is terminated by its 50 ohm source, whose noise is counted
Vdd vdd 0 {vdd}
Vss vss 0 0
Vrf rfsrc 0 dc 0 ac 1
Rsrc rfsrc rfin 50
xdut rfin outp outn vdd vss 0 meyer_detector
Cloadp outp vss 1p
Cloadn outn vss 1p
* Seed PB at its live level, as the other benches do
.nodeset v(xdut.pb)=0.66

* Use the sparse solver, because ngspice refuses a noise analysis under the configuration's KLU solver.
.option sparse

.control
* integrate OUTP - OUTN from 1 kHz to 10 MHz
noise v(outp, outn) vrf dec 20 1k 10meg
setplot noise2
* onoise_total is already in volts rms, not in volts squared
let total = onoise_total * 1e6
echo "noise_uv = $&total"

* read the spectrum at 10 kHz and 1 MHz, the 21st and 61st points of the sweep
setplot noise1
let spot_10k = onoise_spectrum[20] * 1e9
let spot_1meg = onoise_spectrum[60] * 1e9
echo "density_10k_nv = $&spot_10k"
echo "density_1meg_nv = $&spot_1meg"

* integrate again from 10 Hz, to show the flicker noise below the band
noise v(outp, outn) vrf dec 20 10 10meg
setplot noise4
let total_10 = onoise_total * 1e6
echo "noise_from_10hz_uv = $&total_10"
.endc
.end
