* supply: current from the 3.3 V supply into the block and its loads over the 16 codes, at the code that draws the most

* supplies; the ideal reference has a supply of its own, so that its current stays out of the figure
VAVDD AVDD 0 {vdd}
VREFSUPPLY REFSUPPLY 0 {vdd}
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

* ideal reference, and the loads and the block's AVDD pin each behind an ammeter
IREF REFSUPPLY IREF {iunit}
VLOADS AVDD LOADS 0
VBLOCK AVDD BLOCK 0
RP LOADS OUTP {rload}
RN LOADS OUTN {rload}

XDUT D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15 OUTP OUTN IREF BLOCK VDDL 0 dac

.control
set num_threads=1
set rails_root = "$ROOT"
set rails_except = "code"
dc VCODE 0 15 1
source $ROOT/benches/rails_guard.ngspice

* in uA: all that AVDD gives, the loads' share and the share of the block's own pin (its bias)
let total_ua = -i(VAVDD) * 1e6
let loads_ua = i(VLOADS) * 1e6
let bias_ua = i(VBLOCK) * 1e6
let total_max = vecmax(total_ua)
let iavdd_ma = total_max / 1000

* the code that draws the most, and the split there
let supply_code = 0
let code = 0
while code < length(total_ua)
  if total_ua[code] >= total_max
    let supply_code = code
  end
  let code = code + 1
end
let iloads_ma = loads_ua[supply_code] / 1000
let ibias_ma = bias_ua[supply_code] / 1000
let ilow_ma = vecmin(total_ua) / 1000
print iavdd_ma iloads_ma ibias_ma supply_code ilow_ma
.endc
.end
