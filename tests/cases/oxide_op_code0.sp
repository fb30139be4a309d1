* oxide check: operating point at code 0 with every input tied low, against the oxide bench's DC figures

VAVDD AVDD 0 {vdd}
VVDDL VDDL 0 {vddl}
VLOW DLOW 0 0

IREF AVDD IREF 20u
RP AVDD OUTP 1k
RN AVDD OUTN 1k

XDUT DLOW DLOW DLOW DLOW DLOW DLOW DLOW DLOW DLOW DLOW DLOW DLOW DLOW DLOW DLOW
+ OUTP OUTN IREF AVDD VDDL 0 dac

.control
set num_threads=1
op
let op_xu1_m2_vgs = v(xdut.xu1.gp) - v(xdut.xu1.n1)
let op_xu1_m2_vds = v(xdut.xu1.n2p) - v(xdut.xu1.n1)
let op_xu1_m2_vdb = v(xdut.xu1.n2p)
let op_xu1_m3_vgd = v(xdut.xu1.gn) - v(xdut.xu1.n2n)
let op_xref_m2_vgs = v(xdut.vdrv) - v(xdut.xref.n1)
print op_xu1_m2_vgs op_xu1_m2_vds op_xu1_m2_vdb op_xu1_m3_vgd op_xref_m2_vgs
.endc
.end
