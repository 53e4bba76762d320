Meyer detector square law, one staircase of input power at 2.4 GHz
* The source amplitude is 2 sqrt(2 * 50 ohm * P), so the terminated input sees sqrt(2 * 50 ohm * P).
.param frf = 2.4e9
.param start = 0.3u
.param hold = 0.9u
.param bound = 60p
.csparam start = {start}
.csparam hold = {hold}
.csparam bound = {bound}
.param a40 = {2 * sqrt(100 * 1e-7)}
.param a35 = {2 * sqrt(100 * 1e-7 * 10^0.5)}
.param a30 = {2 * sqrt(100 * 1e-6)}
.param a25 = {2 * sqrt(100 * 1e-6 * 10^0.5)}
.param a20 = {2 * sqrt(100 * 1e-5)}
.param edge = 1n
Vdd vdd 0 {vdd}
Vss vss 0 0
* Vamp's ac 1 is there only because ngspice's noise analysis needs an input source with an AC value.
* Its input-referred noise is not used.
Vamp amp 0 pwl(0 0 {start} 0 {start + edge} {a40}
+ {start + hold} {a40} {start + hold + edge} {a35}
+ {start + 2 * hold} {a35} {start + 2 * hold + edge} {a30}
+ {start + 3 * hold} {a30} {start + 3 * hold + edge} {a25}
+ {start + 4 * hold} {a25} {start + 4 * hold + edge} {a20}) ac 1
Brf rfsrc 0 v = v(amp) * sin(2 * 3.14159265358979 * frf * time)
Rsrc rfsrc rfin 50
xdut rfin outp outn vdd vss 0 meyer_detector
Cloadp outp vss 1p
Cloadn outn vss 1p
* Seed PB at its live level (0.64 to 0.69 V over the corners). From all nodes at zero, gmin and source
* stepping both failed on an ss_cold mismatch sample, and a failed operating point stops the run with an error.
.nodeset v(xdut.pb)=0.66
* Seed OP, ON and the outputs at their live level too. The noise analysis below solves its own
* operating point under the sparse solver, and from PB alone that failed in CI at ss_cold on one
* extraction of the top cell, where every stepping method gave up.
.nodeset v(xdut.op)=0.375 v(xdut.on)=0.375 v(outp)=0.375 v(outn)=0.375

.control
* Each hold is sized from the filter's settling to 0.5 % (0.72 to 0.82 us over the corners), so each
* level's average over its last 100 ns lies well inside its 0.05 dB budget. Only the outputs are
* saved, which cuts the run's time by about a sixth on the extracted top cell.
* The 60 ps bound holds every level within 0.03 dB of reltol 1e-6 with a 10 ps bound (studies/law_tolerance.py).
save outp outn
let stop = start + 5 * hold
tran $&bound $&stop 0 $&bound
let detected = v(outp) - v(outn)

* average the last 100 ns of each level
let end_off = start + 0 * hold
let begin_off = end_off - 100n
meas tran off avg detected from=$&begin_off to=$&end_off
let end_m40 = start + 1 * hold
let begin_m40 = end_m40 - 100n
meas tran m40 avg detected from=$&begin_m40 to=$&end_m40
let end_m35 = start + 2 * hold
let begin_m35 = end_m35 - 100n
meas tran m35 avg detected from=$&begin_m35 to=$&end_m35
let end_m30 = start + 3 * hold
let begin_m30 = end_m30 - 100n
meas tran m30 avg detected from=$&begin_m30 to=$&end_m30
let end_m25 = start + 4 * hold
let begin_m25 = end_m25 - 100n
meas tran m25 avg detected from=$&begin_m25 to=$&end_m25
let end_m20 = start + 5 * hold
let begin_m20 = end_m20 - 100n
meas tran m20 avg detected from=$&begin_m20 to=$&end_m20
echo "law_level power_dbm=off out_v=$&off"
echo "law_level power_dbm=-40 out_v=$&m40"
echo "law_level power_dbm=-35 out_v=$&m35"
echo "law_level power_dbm=-30 out_v=$&m30"
echo "law_level power_dbm=-25 out_v=$&m25"
echo "law_level power_dbm=-20 out_v=$&m20"

* Integrate the noise of OUTP - OUTN from 1 kHz to 10 MHz at the no-input operating point. ngspice
* refuses a noise analysis under the configuration's KLU solver, so switch to the sparse solver
* here, after the transient, which keeps KLU. Clear the transient's save list first, because the
* noise analysis saves nothing under it.
delete all
option sparse
* Raise the pivot threshold from 1e-3, because the extracted VSS network holds resistors from
* 1.9 mohm to 7.7e14 ohm, and at the default the noise analysis found no operating point on some
* extractions (design review row 95).
option pivrel=0.1
noise v(outp, outn) vamp dec 20 1k 10meg
setplot noise2
let noise_v = onoise_total
echo "law_noise out_v=$&noise_v"
.endc
.end
