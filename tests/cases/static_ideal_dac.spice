* Test case: a dac of ideal switched currents, unit k sinking {unitK} uA from OUTP while Dk is high
* and from OUTN while it is low, for the static bench's arithmetic. The reference pin sees 1 kohm.
.subckt dac D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15 OUTP OUTN IREF AVDD VDDL VSS
BP1 OUTP VSS I = {unit1 * 1e-6} * u(V(D1) - 0.9)
BN1 OUTN VSS I = {unit1 * 1e-6} * (1 - u(V(D1) - 0.9))
BP2 OUTP VSS I = {unit2 * 1e-6} * u(V(D2) - 0.9)
BN2 OUTN VSS I = {unit2 * 1e-6} * (1 - u(V(D2) - 0.9))
BP3 OUTP VSS I = {unit3 * 1e-6} * u(V(D3) - 0.9)
BN3 OUTN VSS I = {unit3 * 1e-6} * (1 - u(V(D3) - 0.9))
BP4 OUTP VSS I = {unit4 * 1e-6} * u(V(D4) - 0.9)
BN4 OUTN VSS I = {unit4 * 1e-6} * (1 - u(V(D4) - 0.9))
BP5 OUTP VSS I = {unit5 * 1e-6} * u(V(D5) - 0.9)
BN5 OUTN VSS I = {unit5 * 1e-6} * (1 - u(V(D5) - 0.9))
BP6 OUTP VSS I = {unit6 * 1e-6} * u(V(D6) - 0.9)
BN6 OUTN VSS I = {unit6 * 1e-6} * (1 - u(V(D6) - 0.9))
BP7 OUTP VSS I = {unit7 * 1e-6} * u(V(D7) - 0.9)
BN7 OUTN VSS I = {unit7 * 1e-6} * (1 - u(V(D7) - 0.9))
BP8 OUTP VSS I = {unit8 * 1e-6} * u(V(D8) - 0.9)
BN8 OUTN VSS I = {unit8 * 1e-6} * (1 - u(V(D8) - 0.9))
BP9 OUTP VSS I = {unit9 * 1e-6} * u(V(D9) - 0.9)
BN9 OUTN VSS I = {unit9 * 1e-6} * (1 - u(V(D9) - 0.9))
BP10 OUTP VSS I = {unit10 * 1e-6} * u(V(D10) - 0.9)
BN10 OUTN VSS I = {unit10 * 1e-6} * (1 - u(V(D10) - 0.9))
BP11 OUTP VSS I = {unit11 * 1e-6} * u(V(D11) - 0.9)
BN11 OUTN VSS I = {unit11 * 1e-6} * (1 - u(V(D11) - 0.9))
BP12 OUTP VSS I = {unit12 * 1e-6} * u(V(D12) - 0.9)
BN12 OUTN VSS I = {unit12 * 1e-6} * (1 - u(V(D12) - 0.9))
BP13 OUTP VSS I = {unit13 * 1e-6} * u(V(D13) - 0.9)
BN13 OUTN VSS I = {unit13 * 1e-6} * (1 - u(V(D13) - 0.9))
BP14 OUTP VSS I = {unit14 * 1e-6} * u(V(D14) - 0.9)
BN14 OUTN VSS I = {unit14 * 1e-6} * (1 - u(V(D14) - 0.9))
BP15 OUTP VSS I = {unit15 * 1e-6} * u(V(D15) - 0.9)
BN15 OUTN VSS I = {unit15 * 1e-6} * (1 - u(V(D15) - 0.9))
RREF IREF VSS 1k
.ends dac
