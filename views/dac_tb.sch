v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {dac.sym} 0 0 0 0 {name=XDUT}
C {lab_pin.sym} -120 -160 0 0 {name=p1 sig_type=std_logic lab=D1}
C {lab_pin.sym} -120 -140 0 0 {name=p2 sig_type=std_logic lab=D2}
C {lab_pin.sym} -120 -120 0 0 {name=p3 sig_type=std_logic lab=D3}
C {lab_pin.sym} -120 -100 0 0 {name=p4 sig_type=std_logic lab=D4}
C {lab_pin.sym} -120 -80 0 0 {name=p5 sig_type=std_logic lab=D5}
C {lab_pin.sym} -120 -60 0 0 {name=p6 sig_type=std_logic lab=D6}
C {lab_pin.sym} -120 -40 0 0 {name=p7 sig_type=std_logic lab=D7}
C {lab_pin.sym} -120 -20 0 0 {name=p8 sig_type=std_logic lab=D8}
C {lab_pin.sym} -120 0 0 0 {name=p9 sig_type=std_logic lab=D9}
C {lab_pin.sym} -120 20 0 0 {name=p10 sig_type=std_logic lab=D10}
C {lab_pin.sym} -120 40 0 0 {name=p11 sig_type=std_logic lab=D11}
C {lab_pin.sym} -120 60 0 0 {name=p12 sig_type=std_logic lab=D12}
C {lab_pin.sym} -120 80 0 0 {name=p13 sig_type=std_logic lab=D13}
C {lab_pin.sym} -120 100 0 0 {name=p14 sig_type=std_logic lab=D14}
C {lab_pin.sym} -120 120 0 0 {name=p15 sig_type=std_logic lab=D15}
C {lab_pin.sym} -120 160 0 0 {name=p16 sig_type=std_logic lab=IREF}
C {lab_pin.sym} 120 -20 2 0 {name=p17 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 120 20 2 0 {name=p18 sig_type=std_logic lab=OUTN}
N -40 -200 -40 -240 {lab=AVDD}
N 40 -200 40 -240 {lab=VDDL}
N 0 200 0 240 {lab=VSS}
C {lab_pin.sym} -40 -240 0 0 {name=p19 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 40 -240 2 0 {name=p20 sig_type=std_logic lab=VDDL}
C {lab_pin.sym} 0 240 0 0 {name=p21 sig_type=std_logic lab=VSS}
C {vsource.sym} 400 -100 0 0 {name=VAVDD value=\{vdd\} savecurrent=false}
C {lab_pin.sym} 400 -130 0 0 {name=p22 sig_type=std_logic lab=AVDD}
C {gnd.sym} 400 -70 0 0 {name=l23 lab=GND}
C {vsource.sym} 520 -100 0 0 {name=VVDDL value=\{vddl\} savecurrent=false}
C {lab_pin.sym} 520 -130 0 0 {name=p24 sig_type=std_logic lab=VDDL}
C {gnd.sym} 520 -70 0 0 {name=l25 lab=GND}
C {vsource.sym} 640 -100 0 0 {name=VVSS value=0 savecurrent=false}
C {lab_pin.sym} 640 -130 0 0 {name=p26 sig_type=std_logic lab=VSS}
C {gnd.sym} 640 -70 0 0 {name=l27 lab=GND}
C {isource.sym} 400 100 0 0 {name=IREF value=\{iunit\}}
C {lab_pin.sym} 400 70 0 0 {name=p28 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 400 130 0 0 {name=p29 sig_type=std_logic lab=IREF}
C {res.sym} 520 100 0 0 {name=RP value=\{rload\} footprint=1206 device=resistor m=1}
C {lab_pin.sym} 520 70 0 0 {name=p30 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 520 130 0 0 {name=p31 sig_type=std_logic lab=OUTP}
C {res.sym} 640 100 0 0 {name=RN value=\{rload\} footprint=1206 device=resistor m=1}
C {lab_pin.sym} 640 70 0 0 {name=p32 sig_type=std_logic lab=AVDD}
C {lab_pin.sym} 640 130 0 0 {name=p33 sig_type=std_logic lab=OUTN}
C {vsource.sym} -660 400 0 0 {name=VD1 value=\{vddl\} savecurrent=false}
C {lab_pin.sym} -660 370 0 0 {name=p34 sig_type=std_logic lab=D1}
C {gnd.sym} -660 430 0 0 {name=l35 lab=GND}
C {vsource.sym} -560 400 0 0 {name=VD2 value=\{vddl\} savecurrent=false}
C {lab_pin.sym} -560 370 0 0 {name=p36 sig_type=std_logic lab=D2}
C {gnd.sym} -560 430 0 0 {name=l37 lab=GND}
C {vsource.sym} -460 400 0 0 {name=VD3 value=\{vddl\} savecurrent=false}
C {lab_pin.sym} -460 370 0 0 {name=p38 sig_type=std_logic lab=D3}
C {gnd.sym} -460 430 0 0 {name=l39 lab=GND}
C {vsource.sym} -360 400 0 0 {name=VD4 value=\{vddl\} savecurrent=false}
C {lab_pin.sym} -360 370 0 0 {name=p40 sig_type=std_logic lab=D4}
C {gnd.sym} -360 430 0 0 {name=l41 lab=GND}
C {vsource.sym} -260 400 0 0 {name=VD5 value=\{vddl\} savecurrent=false}
C {lab_pin.sym} -260 370 0 0 {name=p42 sig_type=std_logic lab=D5}
C {gnd.sym} -260 430 0 0 {name=l43 lab=GND}
C {vsource.sym} -160 400 0 0 {name=VD6 value=\{vddl\} savecurrent=false}
C {lab_pin.sym} -160 370 0 0 {name=p44 sig_type=std_logic lab=D6}
C {gnd.sym} -160 430 0 0 {name=l45 lab=GND}
C {vsource.sym} -60 400 0 0 {name=VD7 value=\{vddl\} savecurrent=false}
C {lab_pin.sym} -60 370 0 0 {name=p46 sig_type=std_logic lab=D7}
C {gnd.sym} -60 430 0 0 {name=l47 lab=GND}
C {vsource.sym} 40 400 0 0 {name=VD8 value=\{vddl\} savecurrent=false}
C {lab_pin.sym} 40 370 0 0 {name=p48 sig_type=std_logic lab=D8}
C {gnd.sym} 40 430 0 0 {name=l49 lab=GND}
C {vsource.sym} 140 400 0 0 {name=VD9 value=\{vddl\} savecurrent=false}
C {lab_pin.sym} 140 370 0 0 {name=p50 sig_type=std_logic lab=D9}
C {gnd.sym} 140 430 0 0 {name=l51 lab=GND}
C {vsource.sym} 240 400 0 0 {name=VD10 value=\{vddl\} savecurrent=false}
C {lab_pin.sym} 240 370 0 0 {name=p52 sig_type=std_logic lab=D10}
C {gnd.sym} 240 430 0 0 {name=l53 lab=GND}
C {vsource.sym} 340 400 0 0 {name=VD11 value=\{vddl\} savecurrent=false}
C {lab_pin.sym} 340 370 0 0 {name=p54 sig_type=std_logic lab=D11}
C {gnd.sym} 340 430 0 0 {name=l55 lab=GND}
C {vsource.sym} 440 400 0 0 {name=VD12 value=\{vddl\} savecurrent=false}
C {lab_pin.sym} 440 370 0 0 {name=p56 sig_type=std_logic lab=D12}
C {gnd.sym} 440 430 0 0 {name=l57 lab=GND}
C {vsource.sym} 540 400 0 0 {name=VD13 value=\{vddl\} savecurrent=false}
C {lab_pin.sym} 540 370 0 0 {name=p58 sig_type=std_logic lab=D13}
C {gnd.sym} 540 430 0 0 {name=l59 lab=GND}
C {vsource.sym} 640 400 0 0 {name=VD14 value=\{vddl\} savecurrent=false}
C {lab_pin.sym} 640 370 0 0 {name=p60 sig_type=std_logic lab=D14}
C {gnd.sym} 640 430 0 0 {name=l61 lab=GND}
C {vsource.sym} 740 400 0 0 {name=VD15 value=\{vddl\} savecurrent=false}
C {lab_pin.sym} 740 370 0 0 {name=p62 sig_type=std_logic lab=D15}
C {gnd.sym} 740 430 0 0 {name=l63 lab=GND}
C {code_shown.sym} -700 -420 0 0 {name=control only_toplevel=false value=".control
set num_threads=1
set rails_root = \\"$ROOT\\"
set rails_except = \\"\\"
op
source $ROOT/benches/rails_guard.ngspice
let ioutp_ua = (v(AVDD) - v(OUTP)) / @rp[resistance] * 1e6
let ioutn_ua = (v(AVDD) - v(OUTN)) / @rn[resistance] * 1e6
let ifs_ua = ioutp_ua - ioutn_ua
print ifs_ua ioutp_ua ioutn_ua
.endc"}
T {Full scale: every D input at VDDL, a load (rload) from AVDD to each output, iunit into IREF.
The test puts the models of a corner, the netlists of the cells, the nodeset and the operating
conditions (iunit, rload) ahead of this netlist.} -700 -520 0 0 0.3 0.3 {}
