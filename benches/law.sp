Meyer detector square law, one staircase of input power at 2.4 GHz
* The source amplitude is 2 sqrt(2 * 50 ohm * P), so the terminated input sees sqrt(2 * 50 ohm * P).
.param frf = 2.4e9
.param hold = 0.4u
.param a40 = {2 * sqrt(100 * 1e-7)}
.param a35 = {2 * sqrt(100 * 1e-7 * 10^0.5)}
.param a30 = {2 * sqrt(100 * 1e-6)}
.param a25 = {2 * sqrt(100 * 1e-6 * 10^0.5)}
.param a20 = {2 * sqrt(100 * 1e-5)}
.param edge = 1n
Vdd vdd 0 {vdd}
Vss vss 0 0
Vamp amp 0 pwl(0 0 {hold} 0 {hold + edge} {a40}
+ {2 * hold} {a40} {2 * hold + edge} {a35}
+ {3 * hold} {a35} {3 * hold + edge} {a30}
+ {4 * hold} {a30} {4 * hold + edge} {a25}
+ {5 * hold} {a25} {5 * hold + edge} {a20})
Brf rfsrc 0 v = v(amp) * sin(2 * 3.14159265358979 * frf * time)
Rsrc rfsrc rfin 50
xdut rfin outp outn vdd vss meyer_detector
Cloadp outp vss 1p
Cloadn outn vss 1p

.control
tran 40p 2.4u 0 40p
let detected = v(outp) - v(outn)
meas tran off avg detected from=0.35u to=0.4u
meas tran m40 avg detected from=0.75u to=0.8u
meas tran m35 avg detected from=1.15u to=1.2u
meas tran m30 avg detected from=1.55u to=1.6u
meas tran m25 avg detected from=1.95u to=2.0u
meas tran m20 avg detected from=2.35u to=2.4u
echo "law_level power_dbm=off out_v=$&off"
echo "law_level power_dbm=-40 out_v=$&m40"
echo "law_level power_dbm=-35 out_v=$&m35"
echo "law_level power_dbm=-30 out_v=$&m30"
echo "law_level power_dbm=-25 out_v=$&m25"
echo "law_level power_dbm=-20 out_v=$&m20"
.endc
.end
