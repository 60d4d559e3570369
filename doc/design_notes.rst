Design notes
============

Each design failure met while building lenmux is kept here with its cause
and its fix, and each attempt at a limit that is still missed is kept with
its figure. Figures name the run that made them.

Input buffer
------------

Gate-bias and tap sinks saturated in the first draft
   Their emitter resistors were copied from a 400 uA reference, so they
   asked for more current than their drop could pass, and their base current
   pulled the shared reference down until the sources gave 3.2 mA. Every
   ratio-one sink is now an exact copy of the reference leg.

Gain step from the bypassed level shift
   The bypass capacitor and the next base's capacitance form a capacitive
   divider, which left a 0.5 to 0.7 dB step in the gain above a few GHz with
   a tail that settled over 40 to 100 ps. A resistor across the shifted
   outputs (``xr_shift_comp``) makes it a compensated divider, flat within
   0.1 dB to 40 GHz, for 0.3 dB of gain.

Output driver
-------------

Pair gain of 2.4 instead of 3
   With R_deg at 8 ohm and 2.1 mA per emitter, the model's 28.5 ohm emitter
   resistance dominated the degeneration. The pair now has more emitters at
   1.06 mA each and R_deg is 7.1 ohm.

Tail current 15 % low
   The reference diode ran at a quarter of the tails' emitter density, and the
   V_BE and RE I difference used half of the 0.15 V degeneration. The tails
   now have their own Nx=1 reference at the tails' density.

Untrimmed offset
   The first cut had sigma 38 mV at its own output, because the level shift
   turns follower-source mismatch into input offset ahead of a gain of 3.
   More degeneration, Nx=2 devices, eight pair instances a side and wider
   resistors brought it to 17.8 mV (block bench, 20 seeds at tt), which is
   still more than the plan's 15 mV for the whole path.

Level shifts larger than planned
   The lower V_BE of the lower emitter densities lifted the output tail node
   to 1.41 V at the fast_hot peaks. The level shifts are 0.21 V in the input
   buffer and 0.38 V in the output driver instead of 0.16 V and 0.30 V.

Self-heating drift after a full-scale step
   The output drifts by 3.2 % over about 5 ns after a full-scale step, from
   the self-heating of the HBTs. It is not yet corrected.

Selector core
-------------

Unequal selection windows in a short transient
   The first run showed A and B windows of 17.4 and 18.4 ps. The operating
   point started with ck_p low, so B's quads were about 7 K hotter, and the
   thermal time constant is several ns. Every transient that measures timing
   now starts from an operating point with the clock at its crossing.

Tail current lost to base current at slow_hot
   One 0.5 mA reference fed 16 tail instances and lost about 10 % of the
   tail current to their base currents (beta about 290 at slow_hot). A 1 mA
   reference that copies one tail instance cuts this to 2 to 5 %.

Untrimmed core offset
   With 0.08 V of tail degeneration sigma was 5.5 to 6 mV at the core output,
   3.5 mV of it from the tails. 0.16 V of degeneration brings it to 3.4 to
   4.0 mV, at the cost of tail Vce at slow_cold (0.45 V at the worst
   instant).

Peaking from the offset DAC's capacitance
   The first DAC and a 6 fF capacitor across R_deg gave 4.2 dB of peaking and
   11 to 16 % overshoot. The capacitor was dropped and the DAC runs at eight
   units per emitter, which leaves 0.9 to 2.1 dB of core peaking and a DNL of
   up to -0.36 LSB.

DAC bits from fewer than four instances
   The DAC's bits are not four instances each: the MSB is two Nx=1
   instances and the other bits one each. Their emitter degeneration holds a
   10 % area draw of one MSB instance to 0.13 LSB (0.22 LSB for the whole
   MSB), and four instances a bit would put about 56 fF on each split-tail
   node and 40 HBTs into each DAC. Over 10 seeds at tt in the block bench the
   worst DNL was -0.43 LSB and every seed was monotonic.

Off DAC bits
   An off bit's emitter floats, so its Vce goes down to -0.31 V at
   slow_cold. It carries no current, but the dc bench's least Vce of the DAC
   bit classes shows it.

Clock amplifier
---------------

Current sources too low at slow_cold
   Supply, resistor corner and NMOS threshold move the gate drop the same way,
   about 0.65 V across corners, and the tail sources sat at 0.47 V at
   slow_cold. A 90 mV shorter drop gives 0.54 V at slow_cold and 1.13 V at
   fast_hot.

Duty trim nodes outside the DAC's window
   The trim nodes spanned 0.54 to 1.39 V (2.0 V at zero current). A separate
   lower gate tap, a wide cascode behind 1 kohm and standing currents hold
   them at 0.53 to 1.29 V, and one unit more of standing current on the n
   side puts the centre at code 16.

Mismatch of single-instance followers
   Duty over five seeds spread from 46.4 to 52.0 % because one follower at
   1.5 mA per emitter, near the high-injection knee, was off by 13 mV. Four
   instances per follower at 0.75 mA per emitter bring it to 48.6 to 51.2 %.

Untrimmed path offset
---------------------

Untrimmed offset larger than the offset DAC's range
   The first integrated macro had sigma 20.3 mV (path A) and 23.4 mV (path B)
   at the output over 30 seeds at tt, largest 46 mV (``make offsets``,
   before the fix), against a DAC range of plus or minus 45 mV, and the
   first signoff run ended one trim at code 31 (slow_hot, seed 4, 3.26 mV
   left). Moving one instance of each matched group by one sigma gave the
   group shares: output followers, follower sources and pair near 9 to
   10 mV each, core split tails 7.5 mV. The output followers, output pair
   and core data pairs are now eight or sixteen single-emitter instances a
   side at the same current density, the output follower sources and core
   split tails have 0.55 V and 0.25 V of degeneration, and the output level
   shift is 0.31 V. The record now reads sigma 11.7 and 13.9 mV, largest
   32 mV, for 64 more HBTs and 0.8 GHz of bandwidth at tt.

Peaking under supply excitation after the core grew
   With the core's instances doubled the output follower peaked by 1.05 dB
   at slow_cold under supply excitation, because the core output's response
   to supply ripple dips near 40 GHz. A 7 by 7 um capacitor from the output
   tail reference to vcc keeps it flat at every corner (6 to 8 um work, 14
   um peaks again).

Sinks late at power-up after more degeneration
   With more emitter degeneration the cascode gates rose before their sinks
   conducted and put 1.46 V on the output follower sources at slow_cold
   power-up. A 2 by 2 um capacitor from each reference to vcc lifts it
   during the ramp (a 4 um one dropped it at power-down and gave 1.497 V at
   fast_hot).

Power-up
--------

Every block's bias took 15 to 30 ns to come up
   Each block's PMOS mirror gate is pulled down by only 100 uA against up to
   460 um2 of gate area, so for many ns after the supply ramp the levels
   that are referred to VCC sat at VCC. With iref flowing 4 ns ahead of a
   0.2 ns supply ramp, 77 HBTs passed 1.45 V at tt and the output driver's
   cascodes reached 2.56 V (2.74 V at fast_hot), which failed the vce row at
   every corner (pam4 bench, first run, before the fix). The mirrors now use
   0.5 um channels with their diodes widened by the measured ratio, and a
   start-up capacitor from each ib pin to vee pulls the mirror gate down
   during the ramp, so the bias is on by the end of it. The largest Vce
   during power-up and power-down is now 1.29 to 1.38 V over the four
   corners (block-level power-up runs of the whole macro).

Output cascode base decoupled to the wrong rail
   The output cascode base, a level referred to VCC, was decoupled to vee
   and lagged the supply ramp. It is now decoupled to vcc, and the capacitor
   is 10 by 10 um, because a 30 by 30 um one held the drop after the output
   current had collapsed at power-down and put 1.53 V on the cascodes at
   slow_cold.

Start-up capacitors sized against overdrive
   The first start-up capacitors overdrove the mirrors two to three times and
   drew a 213 mA supply spike. They are sized so that ib lands near its final
   gate voltage at the end of the ramp. The output driver's one raises the
   followers' peaking with supply excitation at slow_cold from 0.50 to 0.78
   dB (ef bench), against the 1 dB limit.

Duty trim gate capacitor
   The duty trim gate's decoupling capacitor, tied to vcc, jumped to two
   thirds of VCC during the ramp and put 1.54 V on the hold devices and the
   duty DAC bits; tied to vee it held the trim nodes low for tens of ns. It
   was removed.

Testbenches
-----------

Delays measured before the macro had started
   The first pam4 bench measured the clock-to-output delay 0.6 ns after the
   supply ramp. The bias takes several ns to come up from the 100 uA
   reference, so the delay read 1.8 ps and the levels were compressed to an
   RLM of 0.39. The bench now ramps the supplies in a run of its own and
   measures both delays, and runs the patterns, from operating points.

Output pulses narrowed by a glitch at every clock edge
   The first signoff run missed the trim_duty row at 8 of 20 seeds and
   corners (worst 2.34 % at slow_hot, seed 3). At tt with seed 3 the output's
   high pulses were 1.8 % and 2.9 % of the period narrower than its low
   pulses in the run with the inputs straight and in the run with them
   swapped alike, and the running output averaged -10 mV where the static
   offset had been trimmed to 1 mV. At each clock crossing both quad halves
   conduct and the core output's common mode moves, and mismatch turns that
   into a differential glitch of one sign at every edge. The duty reader took
   the straight run alone, so it read this narrowing as selection duty.
   Path A's selection duty is now read from both runs (its window is the
   high state in one and the low state in the other), which reads 50.5 % at
   the code that the search chose. The straight run's figure stays printed as
   output_pulse_error_pct. The glitch itself is not yet reduced.

Duty read from medians of the samples
   The first duty reader took the two levels as the medians of the samples
   above and below the mean. At 28 GHz the output spends nearly half of each
   period on its edges, so a 60 % duty read 57.7 % in the reader's own test.
   The levels are now the mean peaks of the high and low intervals.
