The behavioural loop
====================

The behavioural loop tells us what SNDR the DAC gives behind the modulator without a transient
of the whole system. It runs the bit-exact Tcl model of the modulator on a fixed tone, puts
one of 16 output levels in place of each code and takes the in-band SNDR at OSR 6 from the
spectrum of the result. The levels are either ideal or measured in ngspice at a corner or
mismatch sample, so the mismatch of the unit cells and their finite output resistance show up
in the SNDR. The loop is in ``lib/loop.tcl`` and the sign-off bench around it in
``lib/dac/sndr_bench.tcl``.

The tones
---------

Both tones are fixed. A record is 4096 samples at 200 MS/s, which is one period of each tone.

.. list-table::
   :header-rows: 1

   * - Tone
     - Cycles
     - Frequency
     - Input codes
     - Used for
   * - low tone
     - 67
     - 3.27 MHz
     - 119.5 ± 103 (17 ... 222)
     - sndr_db, sndr_dce_db
   * - band edge
     - 341
     - 16.65 MHz
     - 119.5 ± 103 (17 ... 222)
     - spur_db

The loop adds no dither, so a run is fully determined by its levels. The band at OSR 6 ends
at 16.67 MHz, which is bin 341, so the band-edge tone sits in its last bin. The low tone sits below 3.3 MHz, so its
harmonics 2 to 5 (up to bin 335) fall in band and any distortion of the levels counts against
the SNDR (design review case S1). A DAC with a cubic INL of 0.249 LSB, which the static rows
would pass, gives 35.9 dB on the low tone but 47.6 dB on the band-edge tone (test
s1-cubic-inl). The amplitude nearly fills the modulator's clamp range of
16 ... 223.

Each tone is sampled half a sample off its zero crossings, about a half-integer centre. No
sample then lands exactly on a rounding tie, and any two samples half a period apart add up to
twice the centre. With that symmetry every integrator of the MASH comes back to its starting
state after one period, so the modulator's output is periodic in the record and a rectangular
window leaks nothing. The loop runs the record twice, checks that the state after the second
pass equals the state after the first, and measures the second pass. A tone sampled on its zero
crossings does not close, and the loop stops with an error (test record-not-periodic).

SNDR and the duty-cycle error
-----------------------------

The SNDR is the power in the tone's bin over the power in all other bins from 1 to 341. DC is
left out. Harmonics count as distortion.

The two channels share the half-rate clock, channel 0 driving the DAC while the clock is high
and channel 1 while it is low. A duty cycle of 51% holds channel 0 for 1.02 T and channel 1 for
0.98 T, where T = 5 ns, so the edge between them moves by 100 ps. This is the paper's 1% duty
cycle error, which it equates with 2 ps at 10 GS/s. The loop computes the Fourier series of this
held waveform exactly from the two channels' own transforms (the formula is at
``loop::spectrum``). With no duty-cycle error that is the DFT of the levels times the hold's
sinc response. The test held-waveform-brute-force compares it with the waveform drawn out in 16
steps per sample and transformed whole, and the two agree to 1e-9.

The loop gives three figures.

============ ===================================================================================
Figure       Meaning
============ ===================================================================================
sndr_db      in-band SNDR of the low tone with a 50% duty cycle (the sndr and sndr_mismatch rows)
sndr_dce_db  the same with a 51% duty cycle
spur_db      the band-edge tone over its image at fs/2 - fin with a 51% duty cycle (interleave_spur)
============ ===================================================================================

The spur is the part of the bin at fs/2 - fin that the duty-cycle error adds, that is, the
difference between that bin's coefficients with and without the error. In a 4096-point record
the shaped noise in a bin near fs/2 lies only a few dB under the spur. On the ideal levels the
bin's own power gives 44.22 dB, while the added part gives 45.46 dB against equation (11)'s
45.63 dB (test spur-under-shaped-noise).

Hand checks
-----------

Each kind of figure is checked at one point against the theory it rests on. The tolerances
would catch a factor of 2 in the quantity each check compares.

.. list-table::
   :header-rows: 1

   * - Check
     - Loop
     - Theory
     - Tolerance
     - Test
   * - in-band error of the MASH 1-1 at OSR 6
     - 2.15e-4 LSB²
     - 2.09e-4 LSB², (1/12) π⁴ / (5 OSR⁵)
     - 1 dB
     - hand-mash-noise
   * - in-band error gained from a 51% duty cycle
     - 1.53 dB
     - 1.54 dB, equation (1)
     - 0.3 dB
     - hand-equation1
   * - spur of an unshaped 4-bit band-edge tone at a 51% duty cycle
     - 45.61 dB
     - 45.63 dB, equation (11)
     - 0.5 dB
     - hand-equation11

The first two checks take the modulator's own error, that is, each code less its clamped input
divided by 16. The 8-bit rounding of the input is not part of either formula. Equation (11) is
taken with Δt = 2 × 1% × T = 100 ps, the edge's move. Half or twice that moves the spur by 6 dB.
The tests print these figures in ``make test``.

Table I
-------

``nascent-sizer loop table1`` runs the seven options of Table I of the interleaved delta-sigma
DAC paper with ideal levels
and a band-edge tone (the largest odd number of cycles in band) that fills each option's clamp
range. Order 3 uses a MASH 1-1-1 of the same look-ahead stages, and 3 bits use q = 5. The
paper's rows are read from ``tests/fixtures/paper_table1.txt``, copied from its text by
``tests/fixtures/copy_from_paper.tcl``. The figures below are that command's output on this
design. At OSR 6 the band-edge tone is the sign-off's. They are comparisons, and no test holds the loop to the paper.

::

    opt order fs/OSR     bits |  paper   loop common theory | paper eq(1)  loop error | paper  loop
                              | ideal SNDR (dB)             | loss (dB)               | eff. SNDR
    1   2     8.8/5      4    |   42.3   45.8   42.0   46.0 |   0.8   0.8   0.7   0.8 |  41.5  45.0
    2   2     10.56/6    3    |   40.0   41.2   40.0   41.6 |   1.5   1.5   1.6   1.6 |  38.5  39.7
    3   2     10.56/6    4    |   45.4   49.0   46.2   50.0 |   1.5   1.5   1.2   1.5 |  43.9  47.8
    4   2     12.32/7    4    |   49.1   51.7   47.8   53.3 |   2.5   2.5   1.9   2.4 |  46.6  49.8
    5   2     12.32/7    3    |   43.6   44.8   43.1   45.0 |   2.5   2.5   2.3   2.5 |  41.1  42.4
    6   3     8.8/5      4    |   47.1   47.3   47.3   48.3 |   5.9   5.9   5.0   6.0 |  41.2  42.3
    7   3     10.56/6    4    |   51.1   51.4   51.4   53.8 |   9.9   9.9   7.4  10.0 |  41.2  44.0

The ideal SNDR of options 1, 3 and 4 (order 2, 4 bits) lies 2.6 to 3.6 dB above the paper's.
Those options have the widest clamp range, so their tone is the largest. When every option
takes the 71 LSB amplitude that the order-3 clamp allows (column common), all seven lie within
1.3 dB of the paper. This suggests that the paper used one input amplitude for every option.

The paper's loss column equals equation (1) to 0.1 dB in every row. The loop's own loss is
smaller, by 2.5 dB for option 7, because the in-band noise also holds the 8-bit rounding of the
input, which the duty cycle hardly folds. The modulator's error alone (column error) loses what
equation (1) says to within 0.1 dB in every row. The effective SNDR of options 1, 3, 4 and 7
differs from the paper's by more than 2 dB for these two reasons.

The sndr bench
--------------

The sign-off bench ``sndr`` is the command ``nascent-sizer loop bench``. It writes
``benches/sndr_levels.sp`` into the run's folder with sign-off's header and netlist included,
sweeps the code from 0 to 15 in one DC analysis with 1 kohm per side to AVDD and an ideal
20 uA into IREF, and takes the differential current (OUTN less OUTP over 1 kohm) as the level
of each code. Code k turns on inputs D1 ... Dk. The levels go to ``levels.txt`` in the run's
folder, and the loop prints sndr_db, spur_db and sndr_dce_db. A failed simulation, a missing
level or a garbled line ends the bench with exit 1. At tt code 15's level equals the fullscale
bench's current to 1e-4, and code 0's is its negative to within 0.5% (test
bench-tt-fullscale).

Until the array is laid out the bench runs on the dac schematic. On it the sndr row gives
49.04 dB at all seven corners and 48.02 to 49.03 dB over the 40 mismatch samples at tt (sigma
0.21 dB), against the specification's 40 dB. The interleave_spur row gives 45.47 dB against
40 dB. These figures are from ``signoff run signoff/dac.toml`` on this design. The ideal
levels give 49.04, 45.47 and 47.74 dB, so the schematic's levels cost less than 0.01 dB at the
corners, and mismatch costs up to 1.0 dB. The planted fault decode_cl1_sndr, the decode
replaced by CL1, brings the sndr row to 28.5 dB, and sign-off's faults check catches it.

.. figure:: figures/sndr_tt.png

   Output spectrum at tt on the dac schematic, 4096 bins, from ``make figures``. The target
   runs the sndr bench with ``signoff sim signoff/dac.toml sndr --schematic --corner tt
   --samples 0``, keeps its levels in ``figures/sndr_tt_levels.txt`` and draws them with
   ``nascent-sizer loop sndr --plot``.

One loop run, both tones and three spectra, takes 0.22 s. A whole bench run takes about 4 s
of one core, most of it ngspice loading the models.
