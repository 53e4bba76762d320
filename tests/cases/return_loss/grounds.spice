* RFIN through 10 ohm to four Rt units on RFGND, which reaches its port through 3 ohm, and
* 50 fF from RFIN to VSS, which reaches its port through 2 ohm
.subckt meyer_detector RFIN OUTP OUTN VDD VSS RFGND
Rw1 RFIN RFIN__n1 10
Rw2 RFGND__n2 RFGND 3
Rw3 VSS__n3 VSS 2
X1 RFGND__n2 RFIN__n1 VSS__n3 rppd l=1.275u w=2u b=0
X2 RFGND__n2 RFIN__n1 VSS__n3 rppd l=1.275u w=2u b=0
X3 RFGND__n2 RFIN__n1 VSS__n3 rppd l=1.275u w=2u b=0
X4 RFGND__n2 RFIN__n1 VSS__n3 rppd l=1.275u w=2u b=0
C1 RFIN__n1 VSS__n3 50f
.ends
