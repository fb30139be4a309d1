* oxide: largest terminal-pair voltage of every thin-oxide switch, over the 16 codes in DC and through code steps each started from DC

* supplies
VAVDD AVDD 0 {vdd}
VVDDL VDDL 0 {vddl}

* The code at time 0 is from_code + V(CODE), and the inputs ramp to to_code over 0.1 ns at 1 ns.
* Input k is high from code k on. The DC sweep keeps both codes at 0, and every transient computes
* its operating point with the inputs at from_code, which is the long hold ahead of the step.
.param from_code = 0
.param to_code = 0
VCODE CODE 0 0
VRAMP RAMP 0 PWL(0 0 1n 0 1.1n 1)
BD1 D1 0 V = {vddl} * (u(V(CODE) + from_code - 1 + 0.5) * (1 - V(RAMP)) + u(to_code - 1 + 0.5) * V(RAMP))
BD2 D2 0 V = {vddl} * (u(V(CODE) + from_code - 2 + 0.5) * (1 - V(RAMP)) + u(to_code - 2 + 0.5) * V(RAMP))
BD3 D3 0 V = {vddl} * (u(V(CODE) + from_code - 3 + 0.5) * (1 - V(RAMP)) + u(to_code - 3 + 0.5) * V(RAMP))
BD4 D4 0 V = {vddl} * (u(V(CODE) + from_code - 4 + 0.5) * (1 - V(RAMP)) + u(to_code - 4 + 0.5) * V(RAMP))
BD5 D5 0 V = {vddl} * (u(V(CODE) + from_code - 5 + 0.5) * (1 - V(RAMP)) + u(to_code - 5 + 0.5) * V(RAMP))
BD6 D6 0 V = {vddl} * (u(V(CODE) + from_code - 6 + 0.5) * (1 - V(RAMP)) + u(to_code - 6 + 0.5) * V(RAMP))
BD7 D7 0 V = {vddl} * (u(V(CODE) + from_code - 7 + 0.5) * (1 - V(RAMP)) + u(to_code - 7 + 0.5) * V(RAMP))
BD8 D8 0 V = {vddl} * (u(V(CODE) + from_code - 8 + 0.5) * (1 - V(RAMP)) + u(to_code - 8 + 0.5) * V(RAMP))
BD9 D9 0 V = {vddl} * (u(V(CODE) + from_code - 9 + 0.5) * (1 - V(RAMP)) + u(to_code - 9 + 0.5) * V(RAMP))
BD10 D10 0 V = {vddl} * (u(V(CODE) + from_code - 10 + 0.5) * (1 - V(RAMP)) + u(to_code - 10 + 0.5) * V(RAMP))
BD11 D11 0 V = {vddl} * (u(V(CODE) + from_code - 11 + 0.5) * (1 - V(RAMP)) + u(to_code - 11 + 0.5) * V(RAMP))
BD12 D12 0 V = {vddl} * (u(V(CODE) + from_code - 12 + 0.5) * (1 - V(RAMP)) + u(to_code - 12 + 0.5) * V(RAMP))
BD13 D13 0 V = {vddl} * (u(V(CODE) + from_code - 13 + 0.5) * (1 - V(RAMP)) + u(to_code - 13 + 0.5) * V(RAMP))
BD14 D14 0 V = {vddl} * (u(V(CODE) + from_code - 14 + 0.5) * (1 - V(RAMP)) + u(to_code - 14 + 0.5) * V(RAMP))
BD15 D15 0 V = {vddl} * (u(V(CODE) + from_code - 15 + 0.5) * (1 - V(RAMP)) + u(to_code - 15 + 0.5) * V(RAMP))

* ideal reference, loads
IREF AVDD IREF {iunit}
RP AVDD OUTP {rload}
RN AVDD OUTN {rload}
CP OUTP 0 {cload}
CN OUTN 0 {cload}

XDUT D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15 OUTP OUTN IREF AVDD VDDL 0 dac

.control
set num_threads=1
set rails_root = "$ROOT"
set rails_except = "code"

* every unit and dummy holds M2 (n2p, gp, n1) and M3 (n2n, gn, n1), the reference slot its
* replica M2 (n2, VDRV, n1), and every body is VSS
set cells = ( xu1 xu2 xu3 xu4 xu5 xu6 xu7 xu8 xu9 xu10 xu11 xu12 xu13 xu14 xu15
+ xdummya xdummyb )
set switches = ( xu1_m2 xu1_m3 xu2_m2 xu2_m3 xu3_m2 xu3_m3 xu4_m2 xu4_m3 xu5_m2 xu5_m3
+ xu6_m2 xu6_m3 xu7_m2 xu7_m3 xu8_m2 xu8_m3 xu9_m2 xu9_m3 xu10_m2 xu10_m3 xu11_m2 xu11_m3
+ xu12_m2 xu12_m3 xu13_m2 xu13_m3 xu14_m2 xu14_m3 xu15_m2 xu15_m3 xdummya_m2 xdummya_m3
+ xdummyb_m2 xdummyb_m3 xref_m2 )
set pairs = ( vgs vgd vgb vds vdb vsb )

* On the extracted array sign-off rewrites a probe written as in the schematic (xdut.xref.n1
* becomes xdut.xref_n1), inside a string as well, but it cannot see the names that the loop below
* builds. The string after its rewrite gives the loop the separator of the netlist in use.
set probe = "xdut.xref.n1"
strcmp hierarchical $probe "xdut.xref_n1"
set sep = "."
if $hierarchical = 0
  set sep = "_"
end

* The running maxima live in the const plot, which every analysis can read. A let of a name that
* const already holds writes there even from an analysis plot, so the waves get names of their own
* and new maxima are made while const is the current plot. A condition of if does not expand
* {$name}, so each maximum is copied to held first.
setplot const
foreach switch $switches
  foreach pair $pairs
    let {$switch}_$pair = 0
  end
end
compose from_codes values 0 0 15 0 1
compose to_codes values 0 15 0 1 0
let index = 0
let vmax_v = 0

foreach analysis dc up down one_up one_down
  if index = 0
    dc VCODE 0 15 1
    source $ROOT/benches/rails_guard.ngspice
  else
    let from = from_codes[index]
    let to = to_codes[index]
    alterparam from_code = $&from
    alterparam to_code = $&to
    reset
    * The peak comes about 0.1 ns after the edge. Steps of 1 ps read it at most 4 mV higher (fs)
    * and take three times as long.
    tran 4p 9n 0 4p
    source $ROOT/benches/rails_guard.ngspice
  end
  set run = $curplot

  * every pair of every switch, as waves in the analysis plot
  foreach cell $cells
    let wave_{$cell}_m2_vgs = v(xdut.{$cell}{$sep}gp) - v(xdut.{$cell}{$sep}n1)
    let wave_{$cell}_m2_vgd = v(xdut.{$cell}{$sep}gp) - v(xdut.{$cell}{$sep}n2p)
    let wave_{$cell}_m2_vgb = v(xdut.{$cell}{$sep}gp)
    let wave_{$cell}_m2_vds = v(xdut.{$cell}{$sep}n2p) - v(xdut.{$cell}{$sep}n1)
    let wave_{$cell}_m2_vdb = v(xdut.{$cell}{$sep}n2p)
    let wave_{$cell}_m2_vsb = v(xdut.{$cell}{$sep}n1)
    let wave_{$cell}_m3_vgs = v(xdut.{$cell}{$sep}gn) - v(xdut.{$cell}{$sep}n1)
    let wave_{$cell}_m3_vgd = v(xdut.{$cell}{$sep}gn) - v(xdut.{$cell}{$sep}n2n)
    let wave_{$cell}_m3_vgb = v(xdut.{$cell}{$sep}gn)
    let wave_{$cell}_m3_vds = v(xdut.{$cell}{$sep}n2n) - v(xdut.{$cell}{$sep}n1)
    let wave_{$cell}_m3_vdb = v(xdut.{$cell}{$sep}n2n)
    let wave_{$cell}_m3_vsb = v(xdut.{$cell}{$sep}n1)
  end
  let wave_xref_m2_vgs = v(xdut.vdrv) - v(xdut.xref.n1)
  let wave_xref_m2_vgd = v(xdut.vdrv) - v(xdut.xref.n2)
  let wave_xref_m2_vgb = v(xdut.vdrv)
  let wave_xref_m2_vds = v(xdut.xref.n2) - v(xdut.xref.n1)
  let wave_xref_m2_vdb = v(xdut.xref.n2)
  let wave_xref_m2_vsb = v(xdut.xref.n1)

  * signed DC figures at code 0, for a check against a separate operating point
  if index = 0
    let dc_code0_xu1_m2_vgs = wave_xu1_m2_vgs[0]
    let dc_code0_xu1_m2_vds = wave_xu1_m2_vds[0]
    let dc_code0_xu1_m2_vdb = wave_xu1_m2_vdb[0]
    let dc_code0_xu1_m3_vgd = wave_xu1_m3_vgd[0]
    let dc_code0_xref_m2_vgs = wave_xref_m2_vgs[0]
    print dc_code0_xu1_m2_vgs dc_code0_xu1_m2_vds dc_code0_xu1_m2_vdb dc_code0_xu1_m3_vgd dc_code0_xref_m2_vgs
  end

  * fold this analysis into the running maxima
  setplot const
  let vmax_$analysis = 0
  foreach switch $switches
    foreach pair $pairs
      let peak = vecmax(abs({$run}.wave_{$switch}_$pair))
      let held = {$switch}_$pair
      if peak > held
        let {$switch}_$pair = peak
      end
      if peak > vmax_$analysis
        let vmax_$analysis = peak
      end
      if peak > vmax_v
        let vmax_v = peak
      end
    end
  end
  print vmax_$analysis
  let index = index + 1
end

foreach switch $switches
  foreach pair $pairs
    print {$switch}_$pair
  end
end
print vmax_v
.endc
.end
