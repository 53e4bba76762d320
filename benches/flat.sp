Meyer detector flatness at -30 dBm over 1 to 6 GHz
* One run per frequency, each with a largest step of a tenth of the period or less, and one run
* with no input. Each output is averaged over the last 100 ns of settle, which is sized from the
* filter's settling to 1 % (0.58 to 0.69 us over the corners). flatness_db is the spread of the
* settled outputs less the no-input output, in dB of power: the output offset (185 uV at ff_hot on
* the extracted top cell, against 309 uV of signal at -30 dBm) does not depend on frequency, and
* left in, it would shrink the spread.
.param frf = 2.4e9
.param a30 = {2 * sqrt(100 * 1e-6)}
.param rf_on = 1
.param settle = 1.0u
.param bound_1g = 100p
.param bound_2g4 = 40p
.param bound_6g = 16p
.csparam settle = {settle}
.csparam bound_1g = {bound_1g}
.csparam bound_2g4 = {bound_2g4}
.csparam bound_6g = {bound_6g}
Vdd vdd 0 {vdd}
Vss vss 0 0
Brf rfsrc 0 v = rf_on * a30 * sin(2 * 3.14159265358979 * frf * time)
Rsrc rfsrc rfin 50
xdut rfin outp outn vdd vss 0 meyer_detector
Cloadp outp vss 1p
Cloadn outn vss 1p
* Seed PB at its live level (0.64 to 0.69 V over the corners). From all nodes at zero, gmin and source
* stepping both failed on an ss_cold mismatch sample, and a failed operating point stops the run with an error.
.nodeset v(xdut.pb)=0.66

.control
save outp outn
let begin = settle - 100n
alterparam frf = 1e9
reset
tran 1n $&settle 0 $&bound_1g
let detected = v(outp) - v(outn)
meas tran at1g avg detected from=$&begin to=$&settle
set out1 = $&at1g
alterparam frf = 2.4e9
reset
tran 1n $&settle 0 $&bound_2g4
let detected = v(outp) - v(outn)
meas tran at2g4 avg detected from=$&begin to=$&settle
set out2 = $&at2g4
alterparam frf = 6e9
reset
tran 1n $&settle 0 $&bound_6g
let detected = v(outp) - v(outn)
meas tran at6g avg detected from=$&begin to=$&settle
set out3 = $&at6g
alterparam rf_on = 0
reset
tran 1n $&settle 0 1n
let detected = v(outp) - v(outn)
meas tran off avg detected from=$&begin to=$&settle
set out0 = $&off
echo "out_1g_v = $out1"
echo "out_2g4_v = $out2"
echo "out_6g_v = $out3"
echo "out_off_v = $out0"
let outputs = vector(3)
let outputs[0] = $out1 - $out0
let outputs[1] = $out2 - $out0
let outputs[2] = $out3 - $out0
let flatness = 10 * log10(maximum(outputs) / minimum(outputs))
echo "flatness_db = $&flatness"
.endc
.end
