* rout: output resistance at OUTP with cell 1 on OUTP, both outputs held at AVDD - 0.15 V and OUTP moved by 5 mV each way

* The figure is that of the whole OUTP node. Besides cell 1 it holds the keep-alive paths of the
* 14 off cells and both dummies, each about 0.5 uA through its own cascode, so it reads a few
* percent lower than cell 1 alone would.

* supplies
VAVDD AVDD 0 {vdd}
VVDDL VDDL 0 {vddl}
VHIGH DHIGH 0 {vddl}

* ideal reference, and OUTP held by VOUTP on top of the swept VMOVE
IREF AVDD IREF {iunit}
VMOVE HOLD 0 0
VOUTP OUTP HOLD {vdd - 0.15}
VOUTN OUTN 0 {vdd - 0.15}

* code 1
XDUT DHIGH 0 0 0 0 0 0 0 0 0 0 0 0 0 0 OUTP OUTN IREF AVDD VDDL 0 dac

.control
set num_threads=1
set rails_root = "$ROOT"
set rails_except = ""
dc VMOVE -5m 5m 5m
source $ROOT/benches/rails_guard.ngspice
let ioutp = -i(VOUTP)
let rout_mohm = (v(OUTP)[2] - v(OUTP)[0]) / (ioutp[2] - ioutp[0]) / 1e6
let ioutp_ua = ioutp[1] * 1e6
print rout_mohm ioutp_ua
.endc
.end
