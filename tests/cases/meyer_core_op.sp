* meyer_core operating point with an ideal reference current
.lib cornerMOSlv.lib mos_{process}
.lib cornerCAP.lib cap_{passives}
.include {netlist}
.param iref=0.5u
.temp {temp}
Vdd vdd 0 1.2
Vss vss 0 0
Iref vref vb {{iref}}
Vref vref 0 1.2
Vg1 g1 vb 0
Vg2 g2 vb 0
Xcore vdd vss g1 g2 vb op on vss meyer_core
.control
op
let vb_v = v(vb)
let op_v = v(op)
let on_v = v(on)
let nr_v = v(xcore.nr)
let vdd_i = i(vdd)
let vss_i = i(vss)
print vb_v
print op_v
print on_v
print nr_v
print vdd_i
print vss_i
.endc
.end
