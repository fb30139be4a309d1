* Test case: an ideal dac for the supply bench. Its 15 units each sink 20 uA from OUTP or OUTN, and its
* AVDD pin draws {base} uA, {early} uA more at codes 2 and 3 and {late} uA more at codes 12 and 13.
.subckt dac D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15 OUTP OUTN IREF AVDD VDDL VSS
BP1 OUTP VSS I = 20u * u(V(D1) - 0.9)
BN1 OUTN VSS I = 20u * (1 - u(V(D1) - 0.9))
BP2 OUTP VSS I = 20u * u(V(D2) - 0.9)
BN2 OUTN VSS I = 20u * (1 - u(V(D2) - 0.9))
BP3 OUTP VSS I = 20u * u(V(D3) - 0.9)
BN3 OUTN VSS I = 20u * (1 - u(V(D3) - 0.9))
BP4 OUTP VSS I = 20u * u(V(D4) - 0.9)
BN4 OUTN VSS I = 20u * (1 - u(V(D4) - 0.9))
BP5 OUTP VSS I = 20u * u(V(D5) - 0.9)
BN5 OUTN VSS I = 20u * (1 - u(V(D5) - 0.9))
BP6 OUTP VSS I = 20u * u(V(D6) - 0.9)
BN6 OUTN VSS I = 20u * (1 - u(V(D6) - 0.9))
BP7 OUTP VSS I = 20u * u(V(D7) - 0.9)
BN7 OUTN VSS I = 20u * (1 - u(V(D7) - 0.9))
BP8 OUTP VSS I = 20u * u(V(D8) - 0.9)
BN8 OUTN VSS I = 20u * (1 - u(V(D8) - 0.9))
BP9 OUTP VSS I = 20u * u(V(D9) - 0.9)
BN9 OUTN VSS I = 20u * (1 - u(V(D9) - 0.9))
BP10 OUTP VSS I = 20u * u(V(D10) - 0.9)
BN10 OUTN VSS I = 20u * (1 - u(V(D10) - 0.9))
BP11 OUTP VSS I = 20u * u(V(D11) - 0.9)
BN11 OUTN VSS I = 20u * (1 - u(V(D11) - 0.9))
BP12 OUTP VSS I = 20u * u(V(D12) - 0.9)
BN12 OUTN VSS I = 20u * (1 - u(V(D12) - 0.9))
BP13 OUTP VSS I = 20u * u(V(D13) - 0.9)
BN13 OUTN VSS I = 20u * (1 - u(V(D13) - 0.9))
BP14 OUTP VSS I = 20u * u(V(D14) - 0.9)
BN14 OUTN VSS I = 20u * (1 - u(V(D14) - 0.9))
BP15 OUTP VSS I = 20u * u(V(D15) - 0.9)
BN15 OUTN VSS I = 20u * (1 - u(V(D15) - 0.9))
BAVDD AVDD VSS I = 1e-6 * ({base} + {early} * (u(V(D2) - 0.9) - u(V(D4) - 0.9)) + {late} * (u(V(D12) - 0.9) - u(V(D14) - 0.9)))
RREF IREF VSS 1k
.ends dac
