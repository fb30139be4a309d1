* Test case: an ideal dac as in the other static bench case, but with its outputs exchanged: unit k sinks {unitK} uA
* from OUTN while Dk is high, so that its levels fall with the code. The reference pin sees 1 kohm.
.subckt dac D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15 OUTP OUTN IREF AVDD VDDL VSS
BP1 OUTN VSS I = {unit1 * 1e-6} * u(V(D1) - 0.9)
BN1 OUTP VSS I = {unit1 * 1e-6} * (1 - u(V(D1) - 0.9))
BP2 OUTN VSS I = {unit2 * 1e-6} * u(V(D2) - 0.9)
BN2 OUTP VSS I = {unit2 * 1e-6} * (1 - u(V(D2) - 0.9))
BP3 OUTN VSS I = {unit3 * 1e-6} * u(V(D3) - 0.9)
BN3 OUTP VSS I = {unit3 * 1e-6} * (1 - u(V(D3) - 0.9))
BP4 OUTN VSS I = {unit4 * 1e-6} * u(V(D4) - 0.9)
BN4 OUTP VSS I = {unit4 * 1e-6} * (1 - u(V(D4) - 0.9))
BP5 OUTN VSS I = {unit5 * 1e-6} * u(V(D5) - 0.9)
BN5 OUTP VSS I = {unit5 * 1e-6} * (1 - u(V(D5) - 0.9))
BP6 OUTN VSS I = {unit6 * 1e-6} * u(V(D6) - 0.9)
BN6 OUTP VSS I = {unit6 * 1e-6} * (1 - u(V(D6) - 0.9))
BP7 OUTN VSS I = {unit7 * 1e-6} * u(V(D7) - 0.9)
BN7 OUTP VSS I = {unit7 * 1e-6} * (1 - u(V(D7) - 0.9))
BP8 OUTN VSS I = {unit8 * 1e-6} * u(V(D8) - 0.9)
BN8 OUTP VSS I = {unit8 * 1e-6} * (1 - u(V(D8) - 0.9))
BP9 OUTN VSS I = {unit9 * 1e-6} * u(V(D9) - 0.9)
BN9 OUTP VSS I = {unit9 * 1e-6} * (1 - u(V(D9) - 0.9))
BP10 OUTN VSS I = {unit10 * 1e-6} * u(V(D10) - 0.9)
BN10 OUTP VSS I = {unit10 * 1e-6} * (1 - u(V(D10) - 0.9))
BP11 OUTN VSS I = {unit11 * 1e-6} * u(V(D11) - 0.9)
BN11 OUTP VSS I = {unit11 * 1e-6} * (1 - u(V(D11) - 0.9))
BP12 OUTN VSS I = {unit12 * 1e-6} * u(V(D12) - 0.9)
BN12 OUTP VSS I = {unit12 * 1e-6} * (1 - u(V(D12) - 0.9))
BP13 OUTN VSS I = {unit13 * 1e-6} * u(V(D13) - 0.9)
BN13 OUTP VSS I = {unit13 * 1e-6} * (1 - u(V(D13) - 0.9))
BP14 OUTN VSS I = {unit14 * 1e-6} * u(V(D14) - 0.9)
BN14 OUTP VSS I = {unit14 * 1e-6} * (1 - u(V(D14) - 0.9))
BP15 OUTN VSS I = {unit15 * 1e-6} * u(V(D15) - 0.9)
BN15 OUTP VSS I = {unit15 * 1e-6} * (1 - u(V(D15) - 0.9))
RREF IREF VSS 1k
.ends dac
