Meyer detector output drift at -30 dBm from -40 to 125 C
* Two runs per temperature, with the input and without, each averaged over the last 100 ns of
* settle, which is sized from the filter's settling to 1 % (0.58 to 0.69 us over the corners).
* drift_db is the spread of the settled outputs less the no-input output at the same temperature,
* in dB of power: the output offset changes with temperature (185 uV at ff_hot on the extracted top
* cell, against 309 uV of signal at -30 dBm) and has a row of its own, so it is kept out of the
* detector's drift.
.param frf = 2.4e9
.param a30 = {2 * sqrt(100 * 1e-6)}
.param rf_on = 1
.param settle = 1.0u
.param bound = 60p
.csparam settle = {settle}
.csparam bound = {bound}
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
option temp = -40
tran 1n $&settle 0 $&bound
let detected = v(outp) - v(outn)
meas tran cold avg detected from=$&begin to=$&settle
set out1 = $&cold
option temp = 27
tran 1n $&settle 0 $&bound
let detected = v(outp) - v(outn)
meas tran room avg detected from=$&begin to=$&settle
set out2 = $&room
option temp = 125
tran 1n $&settle 0 $&bound
let detected = v(outp) - v(outn)
meas tran hot avg detected from=$&begin to=$&settle
set out3 = $&hot
alterparam rf_on = 0
reset
option temp = -40
tran 1n $&settle 0 1n
let detected = v(outp) - v(outn)
meas tran cold_off avg detected from=$&begin to=$&settle
set off1 = $&cold_off
option temp = 27
tran 1n $&settle 0 1n
let detected = v(outp) - v(outn)
meas tran room_off avg detected from=$&begin to=$&settle
set off2 = $&room_off
option temp = 125
tran 1n $&settle 0 1n
let detected = v(outp) - v(outn)
meas tran hot_off avg detected from=$&begin to=$&settle
set off3 = $&hot_off
echo "out_cold_v = $out1"
echo "out_room_v = $out2"
echo "out_hot_v = $out3"
echo "off_cold_v = $off1"
echo "off_room_v = $off2"
echo "off_hot_v = $off3"
let outputs = vector(3)
let outputs[0] = $out1 - $off1
let outputs[1] = $out2 - $off2
let outputs[2] = $out3 - $off3
let drift = 10 * log10(maximum(outputs) / minimum(outputs))
echo "drift_db = $&drift"
.endc
.end
