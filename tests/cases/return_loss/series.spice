* RFIN through 10 ohm to four Rt units on VSS, which reaches the port through 2 ohm
.subckt meyer_detector RFIN OUTP OUTN VDD VSS
Rw1 RFIN RFIN__n1 10
Rw2 VSS__n2 VSS 2
X1 VSS__n2 RFIN__n1 VSS__n2 rppd l=1.275u w=2u b=0
X2 VSS__n2 RFIN__n1 VSS__n2 rppd l=1.275u w=2u b=0
X3 VSS__n2 RFIN__n1 VSS__n2 rppd l=1.275u w=2u b=0
X4 VSS__n2 RFIN__n1 VSS__n2 rppd l=1.275u w=2u b=0
C1 RFIN__n1 VSS__n2 100f
.ends
