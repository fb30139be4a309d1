* static: DNL and INL over the 16 codes with the endpoint LSB, the loads per side to AVDD, ideal reference current into IREF

* supplies
VAVDD AVDD 0 {vdd}
VVDDL VDDL 0 {vddl}

* the code, swept 0 ... 15 in DC; input k is high from code k on, as the modulator drives them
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

* differential output current in uA, rising with the code
let level_ua = (v(OUTN) - v(OUTP)) / @rp[resistance] * 1e6
if length(level_ua) <> 16
  echo error: static: the sweep gave no 16 codes
  quit 1
end

* A level that falls with the code would give the same magnitudes of DNL and INL, so an output
* of the wrong sense stops the bench here.
let lsb_ua = (level_ua[15] - level_ua[0]) / 15
if lsb_ua <= 0
  echo error: static: the output falls from code 0 to code 15, so there is no endpoint LSB
  quit 1
end

* DNL of code k is its step over the LSB less one, INL the level against the endpoint line
let dnl = (level_ua[1,15] - level_ua[0,14]) / lsb_ua - 1
let inl = (level_ua - level_ua[0]) / lsb_ua - v(CODE)
let dnl_lsb = vecmax(abs(dnl))
let inl_lsb = vecmax(abs(inl))

* the codes where the worst lie, and the 16 levels
let dnl_code = 0
let inl_code = 0
let code = 0
while code < 16
  let level = level_ua[code]
  set name = level$&code
  echo {$name}_ua = $&level
  if code > 0
    if abs(dnl[code - 1]) >= dnl_lsb
      let dnl_code = code
    end
  end
  if abs(inl[code]) >= inl_lsb
    let inl_code = code
  end
  let code = code + 1
end
print dnl_lsb inl_lsb lsb_ua dnl_code inl_code
.endc
.end
