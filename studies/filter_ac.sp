Filter alone, response from OP at tt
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
Vop op 0 dc 0.383 ac 1
Von on 0 0.383
Cp outp 0 1p
Cn outn 0 1p
.control
op
let x = v(xf.p1_x)
let y = v(xf.p1_y)
echo "x = $&x"
echo "y = $&y"
ac dec 50 10k 100meg
let g = db(v(outp))
let gm = db(v(xf.midp))
meas ac peak max g
meas ac peakm max gm
meas ac f3 when g=-3
meas ac f3m when gm=-3
.endc
.end
