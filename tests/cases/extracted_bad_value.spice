* Test case: a capacitor whose value is not a number
.subckt small D1 IREF VSS
C0 D1 IREF onefemto
.ends small
