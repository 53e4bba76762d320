Meyer detector settling after 10 dB input steps up and down at 2.4 GHz
* -30 dBm from t = 0, up to -20 dBm at tup and back to -30 dBm at tdown. Each level
* is held 3.2 us after its step, so that an output slower than the 2 us limit, or one
* that never settles, reads above the limit. benches/step_post.py takes the final
* value of each step from the end of its window. studies/crossings.py runs this deck in
* place of benches/step.sp, which times the step up alone.
.param frf = 2.4e9
.param tup = 1.8u
.param tdown = 5u
.param tend = 8.2u
.param edge = 1n
.param a30 = {2 * sqrt(100 * 1e-6)}
.param a20 = {2 * sqrt(100 * 1e-5)}
Vdd vdd 0 {vdd}
Vss vss 0 0
Vamp amp 0 pwl(0 {a30} {tup} {a30} {tup + edge} {a20} {tdown} {a20} {tdown + edge} {a30})
Brf rfsrc 0 v = v(amp) * sin(2 * 3.14159265358979 * frf * time)
Rsrc rfsrc rfin 50
xdut rfin outp outn vdd vss 0 meyer_detector
Cloadp outp vss 1p
Cloadn outn vss 1p
* Seed PB at its live level (0.64 to 0.69 V over the corners). From all nodes at zero, gmin and source
* stepping both failed on an ss_cold mismatch sample, and a failed operating point stops the run with an error.
.nodeset v(xdut.pb)=0.66

.control
tran 1n 8.2u 0 40p
let detected = v(outp) - v(outn)
linearize detected
wrdata step.txt detected
* keep these times equal to the parameters above
echo "step_times t_up=1.8e-06 t_down=5e-06 t_end=8.2e-06"
.endc
.end
