* Lines in the form of Magic's extraction of meyer_detector, written for the flat_ac study's tests:
* two devices of M1 with OP on either side, M2 on G2, a sink on OP and a capacitor on G1
.subckt meyer_detector RFIN OUTP OUTN VDD VSS RFGND
X7 VDD__label2xt41 g1__a_15646_22860t7 op__a_7362_8926t1 VSS__label3xt39 sg13_lv_nmos ad=3.4p pd=20.68u as=3.4p ps=20.68u w=10u l=2u pre_layout=0
X40 op__a_7362_8926t2 g1 VDD__label2xt9 VSS__label3xt2 sg13_lv_nmos ad=1.7p pd=10.68u as=0.95p ps=5.38u w=5u l=2u pre_layout=0
X51 VDD__label2xt8 g2__a_15646_25735t3 on__a_30042_20592t4 VSS__label3xt11 sg13_lv_nmos ad=3.4p pd=20.68u as=3.4p ps=20.68u w=10u l=2u pre_layout=0
X19 op__a_7362_8926t7 xcore_nr__a_31710_16018t3 VSS__label3xt49 VSS__label3xt48 sg13_lv_nmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=10u pre_layout=0
X12 g1__a_15646_22860t4 RFIN__label4xt3 cap_cmim l=18.25u w=18.25u
Rw3577 g1 g1__a_15646_22860n2 25.3195
.ends
