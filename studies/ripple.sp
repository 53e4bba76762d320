Meyer detector ripple at -20 dBm held, tt
* The input is on from t = 0 and the nets are read over the last 10 ns of 3 us, long after
* the filter has settled (1.3 us to 1 % at tt). The window holds exactly 24 periods of
* 2.4 GHz on a grid of 40 points per period, so the mean of each half of it holds no ripple.
* The settling slope is taken from the difference of the two half means and subtracted.
* A least-squares line is not used, because over a whole number of periods a sine still
* correlates with a ramp and the fit would take part of the ripple for slope.
* Each net prints its raw peak to peak, the slope (uV/us, the same number as V/s) and the
* peak to peak left once the slope is out (the ripple). INP and INN follow the filter's
* input resistors, and the net out is OUTP - OUTN.
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../views/rf_input.spice
.include ../views/meyer_core.spice
.include ../views/bias_gen.spice
.include ../views/gmc_filter.spice
.include ../views/meyer_detector.spice
.option reltol=1e-5
.temp 27
.param frf = 2.4e9
.param a20 = {2 * sqrt(100 * 1e-5)}
Vdd vdd 0 1.2
Vss vss 0 0
Brf rfsrc 0 v = a20 * sin(2 * 3.14159265358979 * frf * time)
Rsrc rfsrc rfin 50
xdut rfin outp outn vdd vss 0 meyer_detector
Cloadp outp vss 1p
Cloadn outn vss 1p
* Start the operating point in the live state of the bias loop
.nodeset v(xdut.pb)=0.66

.control
* the print step is one 40th of the RF period, for the grid of linearize
tran 10.41666667p 3u 2.99u 40p
linearize

* name the nets
let net_op = v(xdut.op)
let net_on = v(xdut.on)
let net_inp = v(xdut.xfilter.inp)
let net_inn = v(xdut.xfilter.inn)
let net_midp = v(xdut.xfilter.midp)
let net_midn = v(xdut.xfilter.midn)
let net_outp = v(outp)
let net_outn = v(outn)
let net_out = v(outp) - v(outn)

* split the window in halves, leaving out its last point, which repeats the first phase
let last = length(time) - 1
let step = (time[last] - time[0]) / last
let middle = (time[0] + time[last]) / 2
let early = time lt middle - step / 2
let late = (time gt middle - step / 2) * (time lt time[last] - step / 2)
let centred = time - middle
let points = length(time)
echo "ripple window points=$&points, expected 961"

* take out each net's slope and print in microvolts
foreach net op on inp inn midp midn outp outn out
  let level = {net_$net}
  let slope = (mean(level * late) / mean(late) - mean(level * early) / mean(early)) / (middle - time[0])
  let rest = level - slope * centred
  let raw = (vecmax(level) - vecmin(level)) * 1e6
  let ripple = (vecmax(rest) - vecmin(rest)) * 1e6
  echo "ripple net=$net pp_uv=$&raw slope_uv_per_us=$&slope ripple_uv=$&ripple"
end
.endc
.end
