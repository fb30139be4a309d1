* Test case: a device line without a kit model
.subckt small D1 IREF VSS
X0 xu1_n1 IREF VSS VSS nfet w=1 l=1
.ends small
