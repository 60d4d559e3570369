lenmux datasheet
================

lenmux is a 2:1 analog multiplexer hard macro in IHP SG13G2. It
time-interleaves two 28 GS/s PAM4 DAC outputs into one 56 GBd PAM4 stream
for a 100 ohm differential modulator driver, from one supply of 3.135 to
3.465 V at -5 to 85 C. The data path is linear from the input pins to the
load. A 28 GHz clock selects path A while ck_p is high and path B while it
is low, so path B's symbols must arrive half a DAC symbol after path A's.
Path offsets and the clock's duty cycle are trimmed in production through
5-bit codes on pins.

::

    ina_p/n --> inbuf [drawn] --+
                                +--> core [drawn] --> outdrv [drawn] --> out_p/n --> 100 ohm load
    inb_p/n --> inbuf [drawn] --+     ^  ^
                                      |  +-- core_bias
    ck_p/n  --> clkamp [drawn] -------+
                 ^ dcc[4:0]     ofsa[4:0], ofsb[4:0] --> idac --> core split tails
    iref    --> bias --> every block

Each input buffer is a 100 ohm differential termination into emitter
followers. The core is a linearized Gilbert selector, one
emitter-degenerated Gilbert cell per input with its outputs in parallel
into cascodes and rppd loads, and the inactive cell's current steered to a
dummy path. The clock amplifier has three limiting stages, and the output
driver is emitter followers into a degenerated cascode pair with 50 ohm
back-termination.

Every figure below says where it comes from. "Extraction" is a bench of the
whole macro in transistors with the drawn blocks that the macro's
configuration takes from their layouts extracted (wiring capacitance, no
wire resistance), and the other blocks as schematics. Each run below says
which blocks it took extracted. The clock amplifier is drawn and signed off
extracted in its own configuration, but the macro's benches of the CI run
take its schematic, which carries no estimated wire loads, because
extracted its emitter followers miss the peaking and ripple rows (design
notes, "Drawn signal and clock paths"). "Model" is the real-number model,
whose parameters come from block runs on the same netlist at the same
corner. The runs are named as follows.

========= =====================================================================
Run       Command
========= =====================================================================
CI        ``signoff run signoff/lenmux.toml`` in the .ci/run of revision
          b4ed18f on a clean clone: core, output driver and input buffers
          extracted, clock amplifier schematic
CLK       ``signoff run signoff/clkamp.toml`` in the same .ci/run: all four
          drawn blocks extracted
SIM       ``signoff sim signoff/lenmux.toml BENCH -j 4`` on revision
          8a7e17e, whose circuits and benches equal CI's, at each of the
          four corners, as in CI (signoff runs the ports, supply and noise
          benches only here, since no row uses them)
EYE       ``make eye CORNER=tt TEMP=27 SEED=1`` on revision 5357b62, with
          the core alone extracted
PHASE     ``make phase``, records/phase.txt, on revision 98d0e2f with the
          core alone extracted
RANGE     ``tclsh tools/trim.tcl --range tt 27 0`` on revision 028fdd5, with
          the core alone extracted
========= =====================================================================

The EYE, PHASE and RANGE runs and the records of ``make offsets`` and
``make drift`` were not repeated with the output driver and the input
buffers drawn, so their figures are those of the revisions named.

Ports
-----

============== ========= ==========================================================
Pin            Direction Function
============== ========= ==========================================================
vcc, vee       supply    3.135 to 3.465 V, ground
ina_p, ina_n   in        path A data, DC-coupled, 100 ohm differential termination
inb_p, inb_n   in        path B data, as path A
ck_p, ck_n     in        28 GHz clock, DC-coupled, ck_p high selects path A
out_p, out_n   out       differential output, 50 ohm back-terminated to VCC a side,
                         non-inverting
iref           in        100 uA reference current into the pin
ofsa[4:0]      in        path A offset trim code, CMOS levels to VCC, offset binary
ofsb[4:0]      in        path B offset trim code, as ofsa
dcc[4:0]       in        duty trim code, as ofsa
============== ========= ==========================================================

Operating conditions
--------------------

=========================== ================================ ==================
Condition                   Value                            Note
=========================== ================================ ==================
Supply                      3.135 to 3.465 V                 one rail
Temperature                 -5 to 85 C
Reference current           100 uA into iref                 see power-up below
Data input common mode      VCC - 0.40 V                     set by each input's
                                                             centre tap when
                                                             undriven
Data input swing            400 mVppd differential at the    50 ohm source a side
                            pins at full scale
Clock common mode           VCC - 0.40 V
Clock swing                 200 to 800 mVppd differential    400 mVppd in every
                                                             bench
Load                        100 ohm differential, 30 fF a    the modulator
                            side                             driver's input
Trim codes                  0 or VCC on each bit
=========================== ================================ ==================

The full iref must flow for at least 4 ns before VCC rises through 1.5 V,
and must keep flowing until VCC has fallen below 1.5 V, because every level
inside the macro is set by mirrored currents. The pam4 bench ramps iref up,
then VCC up in 0.2 ns, VCC down and iref down, and the largest
collector-emitter voltage over that run and the patterns that follow is
1.35 V (fast_hot, CI). With slow transistors at 3.465 V it is 1.34 V at
-5 C and 1.25 V at 85 C (CI). Ramps of 0.1 ns up and down gave at most
1.39 V at tt, at fast_hot and with slow transistors at 3.465 V at both
temperatures (the pam4 bench's power-up run alone, revision 8a7e17e).

Characteristics
---------------

Minimum, typical (tt) and maximum over the four corners tt (3.3 V, 27 C),
slow_cold (ss, 3.135 V, -5 C), slow_hot (ss, 3.135 V, 85 C) and fast_hot (ff,
3.465 V, 85 C). Where a bench measures both paths or both selections, the
worse is given. Codes are at 16 and no mismatch is drawn, except in the
trim rows.

================================================ ===== ===== ===== ================= ========== ===
Parameter                                        Min   Typ   Max   Limit             Source     Run
================================================ ===== ===== ===== ================= ========== ===
Bandwidth, pins to loaded output (GHz)           37.4  51.7  51.7  at least 32       extraction CI
Gain at 1 GHz, pins to load (dB)                 3.13  4.39  4.44  at least 0        extraction CI
Inactive-input feedthrough at 28 GHz (dB)        -47.2 -46.4 -44.6 at most -30       extraction CI
Static deviation over 600 mVppd (%)              0.20  0.24  0.30  at most 4         extraction CI
Output swing at full scale, outer levels (mVppd) 559   652   653                     extraction CI
RLM at 56 GBd, 48 symbols a path                 0.954 0.986 0.986 at least 0.92     extraction CI
RLM at 56 GBd, clock amplifier extracted too     0.954 0.986 0.986 at least 0.92     extraction CLK
RLM at 56 GBd, 160 symbols a path                0.974 0.978 0.982 at least 0.92     extraction CI
RLM at 64 GBd (stretch)                          0.927 0.971 0.980 at least 0.97     extraction CI
Inner eye height, 48 symbols a path (mV)         135   188   189                     extraction CI
Data delay, pins to output (ps)                  12.6  13.2  17.3                    extraction CI
Clock delay, clock pins to output (ps)           27.5  30.6  39.6                    extraction CLK
Clock-edge glitch, inputs at one level (mVpp)    14.6  18.5  19.9                    extraction CLK
Supply power while interleaving (mW)             358   409   440   at most 580 at tt extraction CI
Largest Vce from power-up on (V)                 1.24  1.29  1.35  at most 1.5       extraction CI
Emitter-follower peaking (dB)                    0.31  0.42  0.47  at most 1         extraction CI
================================================ ===== ===== ===== ================= ========== ===

The clock delay and the glitch come from the pam4 bench of the clock
amplifier's own configuration, which takes the drawn amplifier. At
slow_hot the clock delay is longer than the 35.7 ps clock period, and the
bench reads it less one period (3.8 ps), so the table adds the period.
The stretch bandwidth of 45 GHz is missed at slow_hot and the stretch RLM
of 0.97 at 64 GBd at slow_cold and slow_hot, and both are listed in
signoff/pending. The output swing at full scale is set by the gain, so the port's nominal
600 mVppd is a typical figure. The glitch is read over one clock period
after both inputs have rested at one level for three periods. It scales
with the level that both paths carry (the glitch runs of the model bench)
and peaks a few ps after each selector edge, so it lies between the symbol
centres.

Return loss
-----------

Differential return loss referred to 100 ohm (50 ohm a side), from an ac run
of the ports bench with the clock static (SIM, bench ports). The data
inputs give the same figures, and the clock input and the output give the
same figures with either selection.

============================ ====== ====== ====== ====== ====== ======
Port, frequency              tt     slow   slow   fast   Min    Source
                                    cold   hot    hot
============================ ====== ====== ====== ====== ====== ======
Data input, 1 GHz (dB)       42.4   27.8   28.4   27.6   27.6   extraction
Data input, 28 GHz (dB)      10.7   9.2    8.7    12.1   8.7    extraction
Data input, 40 GHz (dB)      6.4    5.3    5.1    7.7    5.1    extraction
Clock input, 1 GHz (dB)      47.6   27.5   27.2   27.2   27.2   clock amplifier's schematic
Clock input, 28 GHz (dB)     18.4   16.7   16.3   19.1   16.3   clock amplifier's schematic
Clock input, 40 GHz (dB)     15.0   13.6   13.3   16.0   13.3   clock amplifier's schematic
Output, 1 GHz (dB)           42.0   27.0   26.0   26.7   26.0   extraction
Output, 28 GHz (dB)          13.3   12.2   11.7   13.9   11.7   extraction
Output, 40 GHz (dB)          10.1   9.1    8.8    10.9   8.8    extraction
============================ ====== ====== ====== ====== ====== ======

The drawn clock amplifier's return loss at 28 and 40 GHz is lower than
these figures. The 30 fF load capacitors are outside the output port. The terminations
are rppd, whose sheet resistance moves with the resistor corner, which sets
the return loss at 1 GHz. The data inputs lost 4.5 dB at 28 GHz and at
40 GHz at tt against the buffer's schematic (15.2 and 10.9 dB on revision
5357b62), where the drawn buffer adds 13 to 14 fF of wiring a side on in_p
and in_n beside the pad wire's estimate.

Supply rejection
----------------

Differential output per volt of ripple on VCC, from an ac run of the supply
bench from 10 MHz to 50 GHz with the clock static each way (SIM, bench
supply). The worst point lies between 28 and 42 GHz. The design notes
(section Model, entry Supply rejection) analyse the rejection with the core
alone drawn, where the worst point lay at the top of the sweep.

=========== ========== ========== ========== ===================== ==========
Corner      100 MHz    1 GHz      10 GHz     Worst                 Source
=========== ========== ========== ========== ===================== ==========
tt          -55.5 dB   -47.6 dB   -39.6 dB   -33.7 dB near 41 GHz  extraction
slow_cold   -54.9 dB   -47.1 dB   -39.3 dB   -33.4 dB near 37 GHz  extraction
slow_hot    -55.9 dB   -48.3 dB   -40.6 dB   -37.2 dB near 30 GHz  extraction
fast_hot    -56.6 dB   -48.5 dB   -40.1 dB   -35.3 dB near 42 GHz  extraction
=========== ========== ========== ========== ===================== ==========

Output noise
------------

An estimate from .noise of the noise bench with the clock static selecting
the path under test (SIM, bench noise). ngspice has no periodic noise
analysis, so the noise that the clock's switching folds into the band is
not included. The source, clock and load resistors are noiseless, and the
input-referred figures are referred to the differential pin voltage. The
two paths agree within 0.02 %.

==================================================== ====== ====== ====== ==========
Parameter                                            Min    Typ    Max    Source
==================================================== ====== ====== ====== ==========
Output noise density at 1 GHz (nV/sqrt(Hz))          8.42   9.04   9.80   extraction
Output noise density at 28 GHz (nV/sqrt(Hz))         6.96   7.45   7.55   extraction
Output noise, 10 MHz to 40 GHz (uV rms)              1436   1484   1528   extraction
Input-referred noise density at 1 GHz (nV/sqrt(Hz))  5.28   5.45   6.25   extraction
Input-referred noise, 10 MHz to 40 GHz (uV rms)      876    889    1073   extraction
==================================================== ====== ====== ====== ==========

Trim
----

Each offset code steers current between the split tails of its path's
Gilbert cell, and the duty code unbalances the clock amplifier's stages.
Every code is offset binary, so code 16 is nearest zero. Production trim
first sets each offset code by a binary search on the sign of the output
with the clock static and the inputs at zero, and keeps the better of the
final code and its neighbour. Then the clock runs, the inputs carry
full-scale DC of opposite sign, and a search on the duty code drives half
the difference of the output's averages with the inputs straight and
swapped to zero. ``make trim CORNER= TEMP= SEED=`` runs it.

=============================================================== ====================== ========== ===================
Parameter                                                       Value                  Source     Run
=============================================================== ====================== ========== ===================
Offset range at the output, codes 0 and 31 against 16 (mV, tt)  -53.3 and +50.0        extraction RANGE
Offset step at the output (mV a code, tt)                       about 3.3              extraction RANGE
Path A selection duty at duty codes 0, 16 and 31 (%, tt)        44.66, 49.96 and 55.05 extraction RANGE
Untrimmed output offset, sigma over 200 seeds (mV, tt)          14.0 and 13.8          extraction records/offsets.txt
Residual offset after trim, 5 seeds at each corner (mV)         0.01 to 1.61           extraction CI
Duty error after trim, 5 seeds at each corner (% of the period) 0.00 to 0.33           extraction CI
Codes at 0 or 31 after trim, 20 trims                           none                   extraction CI
=============================================================== ====================== ========== ===================

Duty error is the distance from 50 % of path A's selection duty, read from
the output's crossings of the level midway between its two levels in both
duty runs: A's window is the high state with the inputs straight and the
low state with them swapped. The output's own pulse duty in one run also
holds the narrowing from the glitch at each clock edge
(output_pulse_error_pct of the trim), and is not the duty error.

With the codes of a trim at 27 C and 3.3 V held, 20 parts (``make drift``,
records/drift.txt, with the core alone drawn) stay within 3 mV of offset and 1 % of duty error at
-5 and 85 C and at 3.135 and 3.465 V, except one: seed 5 reads 3.25 mV on
path B at 85 C, because the offset DAC's low bits gain up to 2.2 % on its
upper bits from 27 to 85 C. The record holds typical parts with the core
alone drawn. With all four blocks drawn, a fast part trimmed at 27 C and
3.3 V exceeds the 3 mV offset limit by more than seed 5 does, with its
codes held at fast_hot. The largest duty error of the 20 parts over those
conditions is 0.85 % of the period.

Phase window
------------

The pam4 bench places each DAC symbol's centre on the centre of its
selection window from the delays that it measures. Moving the data against
the clock at tt (PHASE, core alone extracted) leaves the output free of symbol
errors from -12.5 to +15.0 ps, with RLM at least 0.92 from -12.5 to
+12.5 ps. The first errors appear at -15.0 and +17.5 ps.

Model
-----

The real-number model (model/lenmux.sv, under Verilator) takes each path's
offset, third-order compression and response (two poles with a zero, and a
delay), a selector that moves between the paths with the clock's delay,
skew and edge, the glitch at each selector edge, the output driver's
second-order response and compression, and the self-heating tail from the
block runs of the model bench at the same corner. It runs 8,192 symbols a
path in about 2 s.

The model bench (CI, benches model_fit and model) compares the model with
the transistors over 384 symbols a path (13.7 ns, longer than the
self-heating tail), whose first 48 symbols a path are the pam4 bench's
pattern. The RLM is read over those 48 symbols, the levels and the inner eye
over all of them. Path and driver figures are those of path A.

====================================== ========== ========== ========== ========== ============ ==========
Figure                                 tt         slow_cold  slow_hot   fast_hot   Limit        Source
====================================== ========== ========== ========== ========== ============ ==========
Gain at 1 GHz, pins to load (dB)       4.37       4.13       3.18       4.31       at least 0   model
RLM over the pam4 pattern, model       0.980      0.972      0.951      0.982                   model
RLM over the pam4 pattern, transistors 0.986      0.977      0.953      0.985                   extraction
RLM difference                         0.0059     0.0054     0.0024     0.0032     at most 0.02 model
Largest mean-level difference (mV)     2.13       2.14       9.35       3.84       at most 4    model
Inner eye, model (mV)                  207.1      183.9      120.2      199.8                   model
Inner eye, transistors (mV)            184.4      183.7      121.6      172.3                   extraction
Inner eye difference (mV)              22.7       0.1        1.4        27.6       at most 10   model
Path pole (GHz) and q                  46.6, 0.95 42.7, 0.97 37.2, 0.92 49.6, 0.91              model
Path zero (GHz)                        none       none       none       none                    model
Driver pole (GHz) and q                67.4, 0.66 60.4, 0.68 51.9, 0.62 73.5, 0.61              model
Selector edge, 10 to 90 % (ps)         2.6        4.7        6.3        1.4                     model
Glitch at each edge (% of the level)   6.7        6.5        5.6        6.7                     model
Self-heating tail (% of a step, ns)    3.4, 14.1  2.9, 14.3  2.1, 15.1  3.6, 14.1               model
====================================== ========== ========== ========== ========== ============ ==========

The model's inner eye is wider than the transistors' at tt and fast_hot,
because it lacks part of the output's overshoot after a switch from one
path to the other, and its outer levels lie beyond the transistors' at
slow_hot (design notes, section Model). Rows model_eye and model_levels are
listed in signoff/pending with those figures. The figures come from the CI
run, whose transistor netlists take the core, the output driver and the
input buffers extracted. The PRBS figures below come from an earlier model
on the core alone drawn (EYE).

Over a PRBS13 pattern, Gray-coded, 8,192 symbols a path, on a part trimmed
at tt, 27 C and seed 1 (EYE, model, records/eye_tt_27_1.txt):

============================================================== =============================== ==========
Figure                                                         Value                           Source
============================================================== =============================== ==========
Mean levels (mV)                                               -325.3, -110.1, 110.1 and 326.2 model
Eye heights at the symbol centre, lower, middle and upper (mV) 193.5, 198.2 and 191.4          model
Middle eye width at its threshold (ps)                         12.7                            model
RLM                                                            0.982                           model
Trim codes ofsa, ofsb and dcc                                  10, 10 and 16                   extraction
Residual offset after trim, paths A and B (mV)                 1.00 and 1.03                   extraction
============================================================== =============================== ==========

Curves
------

The curves below come from ``make plots`` on revision 7a006f5, whose
benches equal those of CI, with the core, the output driver and the input
buffers extracted.

.. figure:: lenmux_ac.png

   Gain from the input pins to the loaded output at the four corners, both
   paths (``make plots``, extraction).

.. figure:: lenmux_dc.png

   Static transfer at tt and its deviation from the least-squares line over
   the span that gives 600 mVppd out (``make plots``, extraction).

.. figure:: lenmux_pam4_tt.png

   Output of the pam4 bench's pattern run at tt, 48 symbols a path, with the
   symbol centres marked (``make plots``, extraction).

.. figure:: lenmux_eye_tt_27_1.png

   The model's eye over 8,192 symbols a path on the part of seed 1 trimmed at
   tt and 27 C (EYE, model, with the core alone drawn).

Layout
------

Four blocks are drawn by hand from the kit's device cells, each by one Magic
script, and each passes the kit's DRC with no error and matches its
schematic in LVS (CI and CLK). The instance of the input buffer serves both
paths.

============================ ============ ========================== ==========
Block                        Area (um2)   Wiring capacitance (fF)    Source
============================ ============ ========================== ==========
Selector core                11,582       457                        extraction
Output driver                29,250       987                        extraction
Input buffer                 17,902       428                        extraction
Clock amplifier              28,518       1,852                      extraction
============================ ============ ========================== ==========

.. figure:: lenmux_core_layout.png

   The drawn selector core (``make layout-png``).

.. figure:: lenmux_outdrv_layout.png

   The drawn output driver (``make layout-png``).

.. figure:: lenmux_inbuf_layout.png

   The drawn input buffer (``make layout-png``).

.. figure:: lenmux_clkamp_layout.png

   The drawn clock amplifier (``make layout-png``).
