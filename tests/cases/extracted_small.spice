* Test case: a small flat netlist in the form Magic's extraction gives, with the pieces of wire resistance
.subckt small D1 D2 IREF VSS
X0 xu1_n1 IREF VSS__a1 VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.5 pd=4 as=1 ps=8 w=3.75 l=3.5
X1 VSS__a2 IREF__b1 xu1_n1__c1 VSS sky130_fd_pr__nfet_g5v0d10v5 ad=1 pd=8 as=0.5 ps=4 w=3.75 l=3.5
X2 xu1_n1 xu1_gp VSS VSS sky130_fd_pr__nfet_01v8 ad=0.6 pd=5 as=0.6 ps=5 w=2.25 l=0.15
C0 D1 IREF 1.5f
C1 IREF__b1 D2 2.5e-16
C2 D1 VSS 3e-15
C3 xu1_gp IREF 1e-16
R0 IREF IREF__b1 12.5
R1 VSS VSS__a1 0.25
R2 VSS__a1 VSS__a2 0.5
.ends small
