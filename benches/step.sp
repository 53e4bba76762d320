Meyer detector settling after a 10 dB input step at 2.4 GHz
* -30 dBm from t = 0, up to -20 dBm at tup, held 3 us to tend. By 1.3 us the -30 dBm level
* lies within 0.21 % of the step of its final value, and the -20 dBm level is held 3 us,
* so that an output slower than the 2 us limit, or one that never settles, reads above it.
* benches/step_post.py takes the final value from the last 100 ns. The step down is timed by studies/step_both.sp.
.param frf = 2.4e9
.param tup = 1.3u
.param tend = 4.3u
.param edge = 1n
.param a30 = {2 * sqrt(100 * 1e-6)}
.param a20 = {2 * sqrt(100 * 1e-5)}
Vdd vdd 0 {vdd}
Vss vss 0 0
Vamp amp 0 pwl(0 {a30} {tup} {a30} {tup + edge} {a20})
Brf rfsrc 0 v = v(amp) * sin(2 * 3.14159265358979 * frf * time)
Rsrc rfsrc rfin 50
xdut rfin outp outn vdd vss 0 meyer_detector
Cloadp outp vss 1p
Cloadn outn vss 1p
* Seed PB at its live level (0.64 to 0.69 V over the corners). From all nodes at zero, gmin and source
* stepping both failed on an ss_cold mismatch sample, and a failed operating point stops the run with an error.
.nodeset v(xdut.pb)=0.66

.control
tran 1n 4.3u 0 40p
let detected = v(outp) - v(outn)
linearize detected
wrdata step.txt detected
* keep these times equal to the parameters above
echo "step_times t_up=1.3e-06 t_end=4.3e-06"
.endc
.end
