* settle: full-scale steps 0 to 15 and 15 to 0 into the loads per side, each from the DC point of its starting code

* supplies
VAVDD AVDD 0 {vdd}
VVDDL VDDL 0 {vddl}

* code_from to code_to on one ramp, input k high from code k on
.param code_from=0 code_to=15
VRAMP RAMP 0 PWL(0 0 0.5n 0 0.6n 1)
BD1 D1 0 V = {vddl} * (u({code_from} - 0.5) + (u({code_to} - 0.5) - u({code_from} - 0.5)) * V(RAMP))
BD2 D2 0 V = {vddl} * (u({code_from} - 1.5) + (u({code_to} - 1.5) - u({code_from} - 1.5)) * V(RAMP))
BD3 D3 0 V = {vddl} * (u({code_from} - 2.5) + (u({code_to} - 2.5) - u({code_from} - 2.5)) * V(RAMP))
BD4 D4 0 V = {vddl} * (u({code_from} - 3.5) + (u({code_to} - 3.5) - u({code_from} - 3.5)) * V(RAMP))
BD5 D5 0 V = {vddl} * (u({code_from} - 4.5) + (u({code_to} - 4.5) - u({code_from} - 4.5)) * V(RAMP))
BD6 D6 0 V = {vddl} * (u({code_from} - 5.5) + (u({code_to} - 5.5) - u({code_from} - 5.5)) * V(RAMP))
BD7 D7 0 V = {vddl} * (u({code_from} - 6.5) + (u({code_to} - 6.5) - u({code_from} - 6.5)) * V(RAMP))
BD8 D8 0 V = {vddl} * (u({code_from} - 7.5) + (u({code_to} - 7.5) - u({code_from} - 7.5)) * V(RAMP))
BD9 D9 0 V = {vddl} * (u({code_from} - 8.5) + (u({code_to} - 8.5) - u({code_from} - 8.5)) * V(RAMP))
BD10 D10 0 V = {vddl} * (u({code_from} - 9.5) + (u({code_to} - 9.5) - u({code_from} - 9.5)) * V(RAMP))
BD11 D11 0 V = {vddl} * (u({code_from} - 10.5) + (u({code_to} - 10.5) - u({code_from} - 10.5)) * V(RAMP))
BD12 D12 0 V = {vddl} * (u({code_from} - 11.5) + (u({code_to} - 11.5) - u({code_from} - 11.5)) * V(RAMP))
BD13 D13 0 V = {vddl} * (u({code_from} - 12.5) + (u({code_to} - 12.5) - u({code_from} - 12.5)) * V(RAMP))
BD14 D14 0 V = {vddl} * (u({code_from} - 13.5) + (u({code_to} - 13.5) - u({code_from} - 13.5)) * V(RAMP))
BD15 D15 0 V = {vddl} * (u({code_from} - 14.5) + (u({code_to} - 14.5) - u({code_from} - 14.5)) * V(RAMP))

* ideal reference and loads
IREF AVDD IREF {iunit}
RP AVDD OUTP {rload}
RN AVDD OUTN {rload}
CP OUTP 0 {cload}
CN OUTN 0 {cload}

XDUT D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15 OUTP OUTN IREF AVDD VDDL 0 dac

.control
set num_threads=1
set rails_root = "$ROOT"
set rails_except = ""

* differential output at codes 0 and 15, and half an endpoint LSB
alterparam code_from=0
alterparam code_to=0
reset
op
source $ROOT/benches/rails_guard.ngspice
let level = v(OUTP) - v(OUTN)
set level_0 = "$&level"
alterparam code_from=15
alterparam code_to=15
reset
op
source $ROOT/benches/rails_guard.ngspice
let level = v(OUTP) - v(OUTN)
set level_15 = "$&level"
let half_lsb = abs(($level_15) - ($level_0)) / 30
set half_lsb = "$&half_lsb"

* Each step is timed from the 50% point of the ramp to its last crossing of the band around the
* ending code's DC level. A step that is still outside the band at the end of the window, or
* enters it only in the second half, stops the run with an error, because its figure would then
* depend on the window.

* code 0 to 15
alterparam code_from=0
alterparam code_to=15
reset
tran 2p 10n
source $ROOT/benches/rails_guard.ngspice
let index = vector(length(time))
let error = abs(v(OUTP) - v(OUTN) - ($level_15)) - $half_lsb
let last = maximum((error gt 0) * index)
let edge = maximum((v(RAMP) lt 0.5) * index)
if last >= length(time) - 1
  echo "error: settle: the output is still outside the band at the end of the step from code 0 to 15"
  quit 1
end
if time[last] > time[length(time) - 1] / 2
  echo "error: settle: the step from code 0 to 15 enters the band in the second half of the window"
  quit 1
end
if last <= edge
  echo "error: settle: the output never leaves the band in the step from code 0 to 15"
  quit 1
end
let next = last + 1
let crossing = time[last] + (time[next] - time[last]) * error[last] / (error[last] - error[next])
let after = edge + 1
let middle = time[edge] + (time[after] - time[edge]) * (0.5 - v(RAMP)[edge]) / (v(RAMP)[after] - v(RAMP)[edge])
let settle = crossing - middle
set settle_up = "$&settle"

* code 15 to 0
alterparam code_from=15
alterparam code_to=0
reset
tran 2p 10n
source $ROOT/benches/rails_guard.ngspice
let index = vector(length(time))
let error = abs(v(OUTP) - v(OUTN) - ($level_0)) - $half_lsb
let last = maximum((error gt 0) * index)
let edge = maximum((v(RAMP) lt 0.5) * index)
if last >= length(time) - 1
  echo "error: settle: the output is still outside the band at the end of the step from code 15 to 0"
  quit 1
end
if time[last] > time[length(time) - 1] / 2
  echo "error: settle: the step from code 15 to 0 enters the band in the second half of the window"
  quit 1
end
if last <= edge
  echo "error: settle: the output never leaves the band in the step from code 15 to 0"
  quit 1
end
let next = last + 1
let crossing = time[last] + (time[next] - time[last]) * error[last] / (error[last] - error[next])
let after = edge + 1
let middle = time[edge] + (time[after] - time[edge]) * (0.5 - v(RAMP)[edge]) / (v(RAMP)[after] - v(RAMP)[edge])
let settle = crossing - middle
set settle_down = "$&settle"

* figures
let settle_up_ns = $settle_up * 1e9
let settle_down_ns = $settle_down * 1e9
let settle_ns = settle_up_ns
if settle_down_ns > settle_up_ns
  let settle_ns = settle_down_ns
end
let lsb_mv = $half_lsb * 2e3
print settle_up_ns settle_down_ns settle_ns lsb_mv
.endc
.end
