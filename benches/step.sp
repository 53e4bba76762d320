Meyer detector settling after a 10 dB input step at 2.4 GHz
* -30 dBm from t = 0, up to -20 dBm at tup, held for after. The -30 dBm level settles to 0.5 % of
* itself in 0.72 to 0.82 us from the operating point, which is 0.06 % of the 10 dB step.
* benches/step_post.py takes the final value from the last 100 ns, and reads the window's length
* when the last two 100 ns still differ by more than 0.1 % of the step, so an output slower than
* the 2 us limit, or one that never settles, reads above it. The step down is timed by
* studies/step_both.sp.
.param frf = 2.4e9
.param tup = 0.8u
.param after = 2.2u
.param bound = 60p
.csparam tup = {tup}
.csparam after = {after}
.csparam bound = {bound}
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
save outp outn
let tend = tup + after
tran 1n $&tend 0 $&bound
let detected = v(outp) - v(outn)
linearize detected
wrdata step.txt detected
echo "step_times t_up=$&tup t_end=$&tend"
.endc
.end
