The modulator
=============

The DAC is fed by the two-channel look-ahead MASH 1-1 modulator of the interleaved delta-sigma
DAC paper (section III, "Proposed look-ahead time-interleaved modulator"). It runs on a 100 MHz
half-rate clock and takes two 8-bit samples per cycle, so the output changes at 200 MS/s. The
RTL is in ``rtl/`` and a bit-exact Tcl model in ``lib/modulator.tcl``.

Ports
-----

The top module is ``mash11``.

========= ========= ===================================================================
Port      Direction Function
========= ========= ===================================================================
clk       in        half-rate clock
rst       in        synchronous reset, active high
x0[7:0]   in        the earlier sample of each pair (channel 0)
x1[7:0]   in        the later sample of each pair (channel 1)
y0[5:0]   out       channel 0's output code, two's complement, registered on the rising edge
y1[5:0]   out       channel 1's output code, registered on the rising edge
therm     out       15-bit thermometer code, ``therm[k-1]`` drives D\ *k* of the DAC
========= ========= ===================================================================

``therm`` shows channel 0's code while ``clk`` is high and channel 1's while it is low.
Channel 1's code is moved to the falling edge by a register clocked on that edge, so the
output samples come in the input's time order. ``y0`` and ``y1`` are six bits wide only so
that a test can see an excursion outside 0 ... 15. The thermometer encoder takes the low four
bits, as the hardware would.

One stage
---------

A first-order stage keeps one q-bit integrator state, S1 of the previous cycle. In the
loop-unrolled stage (the paper's Fig. 6) channel 1 adds onto channel 0's sum, so two adders
sit in series inside the loop:

    S0 = (S1' + x0) mod 2^q,  C0 = carry of that sum
    S1 = (S0 + x1) mod 2^q,   C1 = carry of that sum

The look-ahead stage (Fig. 8) adds the two inputs first, outside the loop, giving xL and its
carry CF0. Inside the loop S0 = S1' + x0 and S1 = S1' + xL run in parallel, with carries CL0
and CL1. CL0 is always C0, but CL1 is not always C1, and the post-decode restores it:

    C1 = CF0·CL1 + !CL0·(CF0 + CL1)

The paper's equation (9) is printed as C1 = CF0·CL1 + CL0·(CF0 + CL1). The bar over CL0 was
lost when the paper was turned into text. Written that way it disagrees with the
loop-unrolled stage in 2720 of the 4096 cases at q = 4 (test enumeration-printed-decode), and
it gets the paper's own Appendix A example wrong, giving C1 = 0 (test appendix-a-printed-decode). With CL0 inverted it agrees in every case, and it matches
Table II. We implement the inverted form (design review case R1).

The MASH
--------

Both stages of the MASH 1-1 are look-ahead stages with q = 4. The first takes the four LSBs of
each clamped input, the second takes the first stage's sums S0 and S1. Per channel

    y = x_MSB + C1 + C2 - C2'

where C1 and C2 are the carries of the two stages for that channel and C2' is the second
stage's carry of the sample before. For channel 0 that is channel 1's carry of the previous
cycle, and for channel 1 it is channel 0's carry of the same cycle. Over any record from reset,
16 times the sum of the codes equals the sum of the inputs to within the last two second-stage
states, at most 15. The test ``mash-sum`` checks that.

y lies in 0 ... 15 only while x_MSB stays in 1 ... 13. A full-scale 8-bit sine would reach -1
and 17, and a 4-bit output would wrap those into 15-LSB glitches (design review case R7), so the
input is clamped to 16 ... 223 ahead of the look-ahead adder in the RTL and in the model. The
model stops with an error if a code still leaves 0 ... 15.

Equivalence
-----------

``nascent-sizer modulator equivalence`` shows the look-ahead modulator equal to the
loop-unrolled one in two independent ways.

* The Tcl model enumerates every q-bit input pair and integrator state for q = 1 ... 6
  (8 to 262144 cases) and compares S0, S1, C0 and C1 of both stages.
* Yosys proves the look-ahead stage RTL equal to the loop-unrolled stage RTL at q = 1 ... 6 with
  a SAT miter over every input and state. It then builds the MASH from each kind of stage and
  proves them equal by induction (``equiv_make`` and ``equiv_induct``). The registers of both
  versions carry the same names, so the induction has every register pair to work with.

A proof counts only when Yosys exits 0 and its log holds the line that states the proof. The
scripts and logs are left in ``build/formal``. Both methods report the printed decode as
unequal (test formal-printed-decode). The planted fault ``decode_cl1_equivalence`` replaces the
decode by CL1 in the model and the RTL. With the patch applied, ``nascent-sizer modulator
equivalence`` fails both ways, with 1360 of 4096 cases differing at q = 4, and sign-off's faults
check catches it.

Table II and Appendix A
-----------------------

``nascent-sizer modulator table2`` collects, for each (CF0, CL0, CL1), the values of C1 that
the loop-unrolled stage gives over the enumeration. A key with no case prints as X, and a key
with both values would fail, because then no decode could exist. At q = 4 it gives the paper's
table exactly, with cases 2 and 5 never occurring. At q = 1 case 7 cannot occur either,
because CF0 needs both inputs at 1, which leaves xL at 0 (test table2-one-bit). For q = 2 ... 6
the table is the paper's (test table2-every-width). The paper's rows are read from ``tests/fixtures``, where they were copied from the
paper's text by ``tests/fixtures/copy_from_paper.tcl``.

``nascent-sizer modulator appendix-a`` runs the paper's worked example (section "Numerical
example of the LA-TIDSM" of the appendix) in decimal, with the integrator holding 0 ... 9,
S1(k-1) = 3, x0 = 6 and x1 = 8. Every value of both orders of addition is printed beside the
paper's and must match (S0 = 9, C0 = 0, S1 = 7 and C1 = 1 in the loop-unrolled order, and
xL = 4, CF0 = 1, CL0 = 0, CL1 = 0 and a decoded C1 = 1 in the look-ahead order). The same
numbers at q = 4 give xL = 14, CF0 = 0, CL0 = 0, CL1 = 1 and C1 = 1, which is Table II's
case 1.

Simulation
----------

The RTL also runs inside ngspice through the d_cosim code model. ``make cosim`` builds it with
Verilator into ``build/cosim/mash11.so``, and ``benches/modulator_cosim.sp`` drives it with a
coherent tone. The test suite compares its 15 outputs with the Tcl model in every sample, and
runs the RTL under Icarus Verilog on the clamp's edge values and a full-scale sine.
