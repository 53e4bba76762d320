Filter alone, a 4 mV step on OP at tt
.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.lib cornerRES.lib res_typ
.include ../views/bias_gen.spice
.include ../views/gmc_filter.spice
.option reltol=1e-5
Vdd vdd 0 1.2
Xbias vdd 0 vb pb bias_gen
Vb vb 0 0.6
Xf op on outp outn pb vdd 0 gmc_filter
Vop op 0 pwl(0 0.383 0.2u 0.383 0.23u 0.387)
Von on 0 0.383
Cp outp 0 1p
Cn outn 0 1p
.control
tran 1n 3u 0 5n
let out = v(outp) - v(outn)
meas tran final avg out from=2.9u to=3u
let err = (out - final)/final*100
meas tran peak max err from=0.2u to=3u
meas tran dip min err from=1u to=3u
meas tran t1 when err=-1 cross=1
meas tran tlast when err=1 cross=last
meas tran tlast2 when err=-1 cross=last
.endc
.end
