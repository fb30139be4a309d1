* fullscale: differential current with all 15 cells steered to OUTP, the loads per side to AVDD, ideal reference current into IREF

* supplies
VAVDD AVDD 0 {vdd}
VVDDL VDDL 0 {vddl}
VHIGH DHIGH 0 {vddl}

* ideal reference and loads
IREF AVDD IREF {iunit}
RP AVDD OUTP {rload}
RN AVDD OUTN {rload}

XDUT DHIGH DHIGH DHIGH DHIGH DHIGH DHIGH DHIGH DHIGH DHIGH DHIGH DHIGH DHIGH DHIGH DHIGH DHIGH
+ OUTP OUTN IREF AVDD VDDL 0 dac

.control
set num_threads=1
set rails_root = "$ROOT"
set rails_except = ""
op
source $ROOT/benches/rails_guard.ngspice
* every unit's keep-alive current flows on both sides, so it leaves the differential current
let ioutp_ua = (v(AVDD) - v(OUTP)) / @rp[resistance] * 1e6
let ioutn_ua = (v(AVDD) - v(OUTN)) / @rn[resistance] * 1e6
let ifs_ua = ioutp_ua - ioutn_ua
print ifs_ua ioutp_ua ioutn_ua
.endc
.end
