* mismatch: current of cell 1, next to the centre, against the mean of the 15 cells, OUTP and OUTN held at AVDD - 0.15 V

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

* ideal reference; both outputs held at the output common mode
IREF AVDD IREF {iunit}
VOUTP OUTP 0 {vdd - 0.15}
VOUTN OUTN 0 {vdd - 0.15}

XDUT D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15 OUTP OUTN IREF AVDD VDDL 0 dac

.control
set num_threads=1
set rails_root = "$ROOT"
set rails_except = "code"
dc VCODE 0 15 1
source $ROOT/benches/rails_guard.ngspice
* current into OUTP; code k adds cell k
let ioutp = -i(VOUTP)
let cell1_ua = (ioutp[1] - ioutp[0]) * 1e6
let mean_ua = (ioutp[15] - ioutp[0]) / 15 * 1e6
let dev_pct = 100 * (cell1_ua - mean_ua) / mean_ua
print dev_pct cell1_ua mean_ua
.endc
.end
