* sndr: the DAC's 16 levels, codes 0 ... 15 on the thermometer inputs, the loads per side to AVDD, ideal reference current into IREF
* The command 'nascent-sizer loop bench' writes the run's .include lines after this title.

* supplies
VAVDD AVDD 0 {vdd}
VVDDL VDDL 0 {vddl}

* the code, swept 0 ... 15 in DC; input k is high from code k on
VCODE CODE 0 0
BD1 D1 0 V = {vddl} * u(V(CODE) - 1 + 0.5)
BD2 D2 0 V = {vddl} * u(V(CODE) - 2 + 0.5)
BD3 D3 0 V = {vddl} * u(V(CODE) - 3 + 0.5)
BD4 D4 0 V = {vddl} * u(V(CODE) - 4 + 0.5)
BD5 D5 0 V = {vddl} * u(V(CODE) - 5 + 0.5)
BD6 D6 0 V = {vddl} * u(V(CODE) - 6 + 0.5)
BD7 D7 0 V = {vddl} * u(V(CODE) - 7 + 0.5)
BD8 D8 0 V = {vddl} * u(V(CODE) - 8 + 0.5)
BD9 D9 0 V = {vddl} * u(V(CODE) - 9 + 0.5)
BD10 D10 0 V = {vddl} * u(V(CODE) - 10 + 0.5)
BD11 D11 0 V = {vddl} * u(V(CODE) - 11 + 0.5)
BD12 D12 0 V = {vddl} * u(V(CODE) - 12 + 0.5)
BD13 D13 0 V = {vddl} * u(V(CODE) - 13 + 0.5)
BD14 D14 0 V = {vddl} * u(V(CODE) - 14 + 0.5)
BD15 D15 0 V = {vddl} * u(V(CODE) - 15 + 0.5)

* ideal reference and loads
IREF AVDD IREF {iunit}
RP AVDD OUTP {rload}
RN AVDD OUTN {rload}

XDUT D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15 OUTP OUTN IREF AVDD VDDL 0 dac

.control
set num_threads=1
set rails_root = "$ROOT"
set rails_except = "code"
dc VCODE 0 15 1
source $ROOT/benches/rails_guard.ngspice
* differential output current in uA: positive when the code steers more cells to OUTP
let level_ua = (v(OUTN) - v(OUTP)) / @rp[resistance] * 1e6
wrdata levels.data level_ua
.endc
.end
