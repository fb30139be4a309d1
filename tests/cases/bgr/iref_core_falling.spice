* Test case for the iref bench: a behavioural stand-in for the bandgap core, IREF falling with the code
* The res_xhigh_po unit sets the scale, so the stretch and the mismatch draw reach IREF. Btop's
* own tt TC cancels the unit's, so at tt IREF is flat over temperature only once the unit is stretched.
* The code node carries the code / 32 to stay inside the rails. IREF settles with a 0.5 us time constant.
.subckt bgr IREF TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 AVDD VSS
Btop top VSS V = 0.268 * (1 - 2.47e-3 * (temper - 25) + 2.7e-6 * (temper - 25) ** 2)
+ * min(max((V(AVDD, VSS) - 2.0) / 0.4, 0), 1)
XR1 top sense VSS sky130_fd_pr__res_xhigh_po w=2 l=13.09
Vsense sense VSS 0
Hsense measured VSS Vsense 1e5
Bcode code VSS V = (min(max(V(TRIM0, VSS) / max(V(AVDD, VSS), 0.1), 0), 1)
+ + 2 * min(max(V(TRIM1, VSS) / max(V(AVDD, VSS), 0.1), 0), 1)
+ + 4 * min(max(V(TRIM2, VSS) / max(V(AVDD, VSS), 0.1), 0), 1)
+ + 8 * min(max(V(TRIM3, VSS) / max(V(AVDD, VSS), 0.1), 0), 1)
+ + 16 * min(max(V(TRIM4, VSS) / max(V(AVDD, VSS), 0.1), 0), 1)
+ + 32 * min(max(V(TRIM5, VSS) / max(V(AVDD, VSS), 0.1), 0), 1)) / 32
Bset set VSS V = V(measured, VSS) / 2 * 1.015
+ * (1 + 0.0076 * (31.5 - 32 * V(code, VSS)) + 2e-5 * (31.5 - 32 * V(code, VSS)) ** 2)
Rfilter set filtered 500k
Cfilter filtered VSS 1p
Bout AVDD IREF I = 20u * V(filtered, VSS)
.ends bgr
