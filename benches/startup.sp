Meyer detector start-up from a fast ramp, a slow ramp and the zero-current state
* Three copies: xfast on a 1 us supply ramp and xslow on a 10 ms ramp, which start
* with uic from every node at 0 V, and xdead at full supply from the zero-current state
* (PB at VDD, NB at VSS). In an extracted netlist .ic reaches a net's other pieces only
* without uic, so xdead runs in a second transient from an operating point with .ic
* held, and its supply current at t = 0 must lie under a quarter of imin, or the copy
* did not start from the zero-current state and started reads 0. The bound sits above
* the leakage of the dead detector, 0.61 uA at ff_hot.
* started = 1 when, 10 us after its supply is up, every copy draws at least imin
* (the two sinks' designed 2 uA each), holds OUTP at least 0.2 V above VSS and
* OUTP - OUTN within 1 mV of zero.
.param imin = 4u
.param ramp_fast = 1u
.param ramp_slow = 10m
.param settle = 10u
Vss vss 0 0
Vrf rfsrc 0 0
Rsrc rfsrc rfin 50

Vfast vdd_fast 0 pwl(0 0 {ramp_fast} {vdd})
xfast rfin outp_fast outn_fast vdd_fast vss 0 meyer_detector
Cloadp_fast outp_fast vss 1p
Cloadn_fast outn_fast vss 1p

Vslow vdd_slow 0 pwl(0 0 {ramp_slow} {vdd})
xslow rfin outp_slow outn_slow vdd_slow vss 0 meyer_detector
Cloadp_slow outp_slow vss 1p
Cloadn_slow outn_slow vss 1p

Vdead vdd_dead 0 {vdd}
xdead rfin outp_dead outn_dead vdd_dead vss 0 meyer_detector
Cloadp_dead outp_dead vss 1p
Cloadn_dead outn_dead vss 1p
.ic v(xdead.pb)={vdd} v(xdead.xbias.nb)=0
* With PB at VDD and NB at VSS every branch of xdead is off, and the operating point
* with .ic held found no solution at ss_cold until each node had a 1 Tohm path to ground.
.option rshunt=1e12

.control
* Save only what the figures read, which cuts the run's time on the extracted top cell
save vfast#branch vslow#branch vdead#branch outp_fast outn_fast outp_slow outn_slow outp_dead outn_dead

* the supply ramps, from every node at 0 V
tran 100n 10.02m 0 1u uic
let current_fast = -i(vfast)
let current_slow = -i(vslow)
let out_fast = v(outp_fast) - v(outn_fast)
let out_slow = v(outp_slow) - v(outn_slow)
meas tran fast_current find current_fast at=11u
meas tran fast_out find out_fast at=11u
meas tran fast_level find v(outp_fast) at=11u
meas tran slow_current find current_slow at=10.01m
meas tran slow_out find out_slow at=10.01m
meas tran slow_level find v(outp_slow) at=10.01m
let ramps = 1
if fast_current < 4u or abs(fast_out) > 1m or fast_level < 0.2
  let ramps = 0
end
if slow_current < 4u or abs(slow_out) > 1m or slow_level < 0.2
  let ramps = 0
end
set ramps_started = $&ramps

* the zero-current state, from an operating point with .ic held
tran 10n 10u 0 100n
let current_dead = -i(vdead)
let out_dead = v(outp_dead) - v(outn_dead)
meas tran dead_start find current_dead at=0
meas tran dead_current find current_dead at=10u
meas tran dead_out find out_dead at=10u
meas tran dead_level find v(outp_dead) at=10u
let dead_start_ua = dead_start * 1e6
echo "dead_start_ua = $&dead_start_ua"

let started = $ramps_started
if dead_start > 1u or dead_current < 4u or abs(dead_out) > 1m or dead_level < 0.2
  let started = 0
end
echo "started = $&started"
.endc
.end
