v {xschem version=3.4.7 file_version=1.2 * A deliberate test case: pins OUTP and OUTN are out of order}
G {}
K {type=primitive
format="@name @pinlist dac"
template="name=X1"
}
V {}
S {}
E {}
L 4 -100 -180 100 -180 {}
L 4 100 -180 100 180 {}
L 4 100 180 -100 180 {}
L 4 -100 180 -100 -180 {}
B 5 -122.5 -162.5 -117.5 -157.5 {name=D1 dir=in}
B 5 -122.5 -142.5 -117.5 -137.5 {name=D2 dir=in}
B 5 -122.5 -122.5 -117.5 -117.5 {name=D3 dir=in}
B 5 -122.5 -102.5 -117.5 -97.5 {name=D4 dir=in}
B 5 -122.5 -82.5 -117.5 -77.5 {name=D5 dir=in}
B 5 -122.5 -62.5 -117.5 -57.5 {name=D6 dir=in}
B 5 -122.5 -42.5 -117.5 -37.5 {name=D7 dir=in}
B 5 -122.5 -22.5 -117.5 -17.5 {name=D8 dir=in}
B 5 -122.5 -2.5 -117.5 2.5 {name=D9 dir=in}
B 5 -122.5 17.5 -117.5 22.5 {name=D10 dir=in}
B 5 -122.5 37.5 -117.5 42.5 {name=D11 dir=in}
B 5 -122.5 57.5 -117.5 62.5 {name=D12 dir=in}
B 5 -122.5 77.5 -117.5 82.5 {name=D13 dir=in}
B 5 -122.5 97.5 -117.5 102.5 {name=D14 dir=in}
B 5 -122.5 117.5 -117.5 122.5 {name=D15 dir=in}
B 5 117.5 17.5 122.5 22.5 {name=OUTN dir=out}
B 5 117.5 -22.5 122.5 -17.5 {name=OUTP dir=out}
B 5 -122.5 157.5 -117.5 162.5 {name=IREF dir=in}
B 5 -42.5 -202.5 -37.5 -197.5 {name=AVDD dir=inout}
B 5 37.5 -202.5 42.5 -197.5 {name=VDDL dir=inout}
B 5 -2.5 197.5 2.5 202.5 {name=VSS dir=inout}
L 4 -120 -160 -100 -160 {}
T {D1} -95 -160 0 0 0.2 0.2 {vcenter=true}
L 4 -120 -140 -100 -140 {}
T {D2} -95 -140 0 0 0.2 0.2 {vcenter=true}
L 4 -120 -120 -100 -120 {}
T {D3} -95 -120 0 0 0.2 0.2 {vcenter=true}
L 4 -120 -100 -100 -100 {}
T {D4} -95 -100 0 0 0.2 0.2 {vcenter=true}
L 4 -120 -80 -100 -80 {}
T {D5} -95 -80 0 0 0.2 0.2 {vcenter=true}
L 4 -120 -60 -100 -60 {}
T {D6} -95 -60 0 0 0.2 0.2 {vcenter=true}
L 4 -120 -40 -100 -40 {}
T {D7} -95 -40 0 0 0.2 0.2 {vcenter=true}
L 4 -120 -20 -100 -20 {}
T {D8} -95 -20 0 0 0.2 0.2 {vcenter=true}
L 4 -120 0 -100 0 {}
T {D9} -95 0 0 0 0.2 0.2 {vcenter=true}
L 4 -120 20 -100 20 {}
T {D10} -95 20 0 0 0.2 0.2 {vcenter=true}
L 4 -120 40 -100 40 {}
T {D11} -95 40 0 0 0.2 0.2 {vcenter=true}
L 4 -120 60 -100 60 {}
T {D12} -95 60 0 0 0.2 0.2 {vcenter=true}
L 4 -120 80 -100 80 {}
T {D13} -95 80 0 0 0.2 0.2 {vcenter=true}
L 4 -120 100 -100 100 {}
T {D14} -95 100 0 0 0.2 0.2 {vcenter=true}
L 4 -120 120 -100 120 {}
T {D15} -95 120 0 0 0.2 0.2 {vcenter=true}
L 4 100 -20 120 -20 {}
T {OUTP} 95 -20 0 1 0.2 0.2 {vcenter=true}
L 4 100 20 120 20 {}
T {OUTN} 95 20 0 1 0.2 0.2 {vcenter=true}
L 4 -120 160 -100 160 {}
T {IREF} -95 160 0 0 0.2 0.2 {vcenter=true}
L 4 -40 -200 -40 -180 {}
T {AVDD} -40 -175 0 0 0.2 0.2 {hcenter=true}
L 4 40 -200 40 -180 {}
T {VDDL} 40 -175 0 0 0.2 0.2 {hcenter=true}
L 4 0 180 0 200 {}
T {VSS} 0 162 0 0 0.2 0.2 {hcenter=true}
T {@symname} 0 -40 0 0 0.3 0.3 {hcenter=true}
T {@name} 105 -205 0 0 0.2 0.2 {}
