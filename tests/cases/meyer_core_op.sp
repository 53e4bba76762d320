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
Xcore vdd vss g1 g2 vb op on meyer_core
.control
op
print v(vb) v(op) v(on) v(xcore.nr) i(vdd) i(vss)
.endc
.end
