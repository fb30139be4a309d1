* Test case: elements with no .subckt line
C0 D1 IREF 1.5f
