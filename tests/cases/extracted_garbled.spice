* Test case: a capacitor line cut short in a flat extracted netlist
.subckt small D1 IREF VSS
C0 D1 IREF 1.5f
C1 D1
.ends small
