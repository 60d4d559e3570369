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
   0.1 dB to 40 GHz in the ac bench, for 0.3 dB of gain.

Slow tail from the level-shift bypasses
   A full-scale step still settled with a tail of 3.4 to 8.3 % of the step
   and a time constant of about 120 ps, six to seven symbols at 56 GBd. The
   input buffer gave 1.5 to 2.4 % of it and the output driver 1.8 to 5.7 %
   (step runs of the whole macro at each corner, clock static, self-heating
   of the HBTs turned off, before the fix). Each compensated divider had
   been balanced against a smaller input capacitance than its next stage
   presents, and a 10 % step showed the same tail, so it was not
   compression. The bypass capacitors are now 43 um in the input buffer and
   34.5 um in the output driver, sized midway between the corners on the
   step response. The tail left is within 0.5 % in the input buffer and
   -2.4 to +1.9 % in the output driver, largest at slow_hot and fast_hot.
   Gain at 1 GHz rose by 0.08 to 0.17 dB.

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

Self-heating tail after a full-scale step
   The output moves on in the direction of a step for tens of ns. The tail
   is 3.3 % of a full-scale step at tt (616 mV) and 2.0 % at slow_hot
   (537 mV), with time constants of 12.8 and 13.5 ns from a single
   exponential fitted from 0.5 to 40 ns after the step (step run of the
   whole macro on the schematic core, clock static, path A stepped from
   full-scale low to high). It comes from the output pair: with the
   self-heating of its 32 instances turned off (selft=0) the step settles
   within 0.2 %, and turning it off in the input buffers, the core or the
   offset DACs leaves the tail as it is. A single-emitter npn13G2 has a
   thermal time constant of about 11 ns in the kit's model under ngspice,
   so the pair's single-emitter instances set it. Nx=2 pair instances would
   spread each side's power swing over twice the area, but that variant gave
   37.6 GHz at slow_hot instead of 48.7 GHz, so the tail is kept. The
   pam4_160 bench runs 160 symbols a path through every corner, and
   slow_hot reads RLM 0.983 with no symbol error on the schematic core.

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

Overshoot and post-cursor
   With the core on the schematic the pam4 bench reads a post-cursor of
   -9.1 mV per level step at tt, -8.1 at slow_cold, -7.8 at fast_hot and
   -1.4 at slow_hot, mostly from a 14 % overshoot of the core. On a short
   pattern the post-cursor biases each level's mean by the mean of the
   symbols before it, so RLM read 0.991 on the 48-symbol pattern and 0.971
   on the 160-symbol one at tt, and 0.984 to 0.985 on both with the
   post-cursor fitted out. The drawn core's peaking is set against it (see
   Drawn core).

Data-pair forward base-collector voltage
   During the pattern the data pairs reach 0.53 V of forward
   base-collector voltage at slow_cold and 0.49 V at tt, at the clock
   crossing, and 0.43 V at slow_cold with the clock static (pam4 and dc
   benches, ``vbc_most_core_data``). A single-emitter npn13G2 at 0.7 mA
   loses 8 % of its fT at 0.5 V forward at slow_cold, 12 % at 0.6 V and
   17 % at 0.65 V, so the pair has about 70 mV before that knee. Its margin
   and the core tails' share the rail less 2 V_BE and the input buffer's
   level shift. A shift 50 mV larger took the data pair to 0.48 V, but the
   tails from 0.49 to 0.54 V forward during the pattern and their least
   static Vce at slow_cold from 0.49 to 0.45 V (0.41 V with the inputs
   undriven), for 0.2 GHz of bandwidth at slow_hot. The shift was left as
   it is.

Clock-edge glitch
   With both inputs static at one level the output carries a glitch at
   every clock crossing. At each crossing both quad halves conduct, the data
   collectors dip, and the charge of their capacitance differs between the
   p and n sides by the data's own current split, so the glitch grows with
   the level (12.6 mVpp at full scale, 4.2 mVpp at a third and 0.2 mVpp at
   zero, schematic core at tt). The pam4 bench prints it as glitch_mv: 13.2,
   15.3, 17.2 and 12.4 mV at tt, slow_cold, slow_hot and fast_hot on the
   schematic core. The drawn core's data collectors carry 28 fF of wiring
   each, which raises it to about 32 mV at tt (see Drawn core). It falls at
   the symbol boundary, away from the sampling instants, and is not yet
   reduced.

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
   shift is 0.31 V. The 30-seed record then read sigma 11.7 and 13.9 mV,
   largest 32 mV, for 64 more HBTs and 0.8 GHz of bandwidth at tt. The
   present record, over 200 seeds with the core drawn, is in the section
   on the offset DAC.

Peaking under supply excitation after the core grew
   With the core's instances doubled the output follower peaked by 1.05 dB
   at slow_cold under supply excitation, because the core output's response
   to supply ripple dips near 40 GHz. A 7 by 7 um capacitor from the output
   tail reference to vcc keeps it flat at every corner (6 to 8 um work, 14
   um peaks again).

Sinks late at power-up after more degeneration
   With more emitter degeneration the cascode gates rose before their sinks
   conducted and put 1.46 V on the output follower sources at slow_cold
   power-up. A 2 by 2 um capacitor from each reference to vcc lifted it
   during the ramp (a 4 um one dropped it at power-down and gave 1.497 V at
   fast_hot). The output driver keeps it; the input buffer's reference now
   has a one-way kick (section Power-up).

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

Split tails at 1.51 V with slow transistors at 3.465 V
   The locked corners pair slow transistors with 3.135 V. At 3.465 V and
   85 C (passives and HBTs wcs) the pam4 bench put 1.508 V on the core's
   split-tail HBTs at the end of the 0.2 ns supply ramp (signoff sim of
   revision 186212b, power-up run). The tail reference, decoupled to vee,
   stood at 0.88 V against 1.07 V settled, so the tails barely conducted,
   while the data bases rode 0.24 V high because the input buffer's
   follower sources were still off. The buffer's PMOS mirror conducts only
   in the last third of the ramp and charges its reference node over about
   a nanosecond, and its cascode gate lags vcc through 2.3 kohm: with the
   reference kicked alone, the sources were still saturated under a gate
   of 1.4 V when the ramp ended.

   The tail reference's capacitor now goes to vcc, which lifts tail_bias
   with the ramp, and the core bias's start-up capacitor is 5 um instead of
   7 um, which would then drive the tails to twice their current for a
   nanosecond at -5 C. In the input buffer a 10 um capacitor kicks the
   reference through an NMOS diode, which passes charge while vcc rises and
   blocks it while vcc falls, a 10 kohm rppd bleeds the kick node to vee,
   an 8 um capacitor holds the cascode gate to vcc, and the start-up
   capacitor is 2 um instead of 4 um, which overdrove the sources by a
   third after the ramp. When the ramp ends at 3.465 V and 85 C the tail
   reference stands at 1.11 V and the follower sources carry 81 % of their
   current.
   The first drawing of these parts left the bleed resistor's upper head
   with too little Metal2 (rule M2.d), and a pad on it cleared the rule.

   Tried first, each in the power-up run alone: removing the tail
   reference's capacitor (1.38 V), a larger core start-up capacitor (1.42 V
   at 8 um, with the tails at twice their current), larger buffer start-up
   capacitors up to 12 um (the mirror is still off during most of the
   ramp), and a plain kick capacitor from vcc to the buffer's reference,
   which drops the reference at power-down and put 1.47 V (4 um) to 1.54 V
   (8 um) on the gate-bias sink at fast_hot. The NMOS diode without the
   bleed left its node without a dc path, and the supply bench's operating
   point failed at slow_cold.

   The largest Vce of the power-up run (revision 8a7e17e) is 1.25 V at
   3.465 V and 85 C and 1.34 V at -5 C, and 1.29, 1.33, 1.24 and 1.35 V at
   tt, slow_cold, slow_hot and fast_hot (1.34, 1.35, 1.32 and 1.42 V
   before), the fast_hot figure now at power-down on the output driver's
   gate-bias sink, which did not change. The emitter followers' peaking
   under supply excitation fell from 0.55 to 0.47 dB at slow_cold (ef
   bench). The project row vce_slow_top holds the pam4 bench's figure at
   3.465 V at slow_hot and slow_cold: 1.247 and 1.336 V (signoff sim of
   revision 8a7e17e). With the smaller start-up capacitor the buffer's ib
   node follows vcc further below vee when the supply falls to zero, and
   the bias block's mirror for it then reads 0.83 V of forward
   base-collector voltage (0.78 V before) at slow_hot and 3.465 V, with
   the die unpowered. Ramps of 0.1 ns up and down, which put 1.61 V on the
   split tails before, gave at most 1.39 V at tt, at fast_hot and with slow
   transistors at 3.465 V at -5 and 85 C (power-up run alone).

   The model bench's level difference at tt moved from 1.39 to 2.13 mV
   (``signoff sim`` of the model bench at tt on revisions 186212b and
   8a7e17e side by side, 12.3 and 12.5 minutes). The transistors' levels
   moved by at most 0.2 mV and the selector transient that the model fits
   by at most 0.6 mV, but the fitted selector edge moved from 2.97 to
   2.60 ps. The listed misses kept their figures within 2 % (CI of revision
   b4ed18f: levels 9.35 mV at slow_hot, inner eye 22.7 and 27.6 mV at tt
   and fast_hot).

Core bias
---------

Cascode-base sink saturated at power-up
   The gate of the sink's NMOS cascode was decoupled to vee by a 10 um
   capacitor and charged by 50 uA, so it rose over several ns after the
   supply ramp, and the sink's HBT saturated with its base-collector
   junction up to 1.0 V forward for about 2 ns (pam4 power-up run, 1.0 V at
   tt and 1.02 V at slow_cold). A 4 um capacitor from the gate to vcc now
   lifts the gate with the ramp, which leaves 0.58 to 0.66 V over the four
   corners for a few hundred ps.

Tail reference overshoot at power-up
   The saturated sink's base current had been loading the tail reference.
   Without it the reference overshot to 1.49 V at slow_cold (1.15 V
   settled), the tails ran at about twice their current for a nanosecond,
   and the core's output drop put 1.40 V on the output followers. The
   start-up capacitor became 7 um instead of 8 um, which gave 1.34 V at
   slow_cold and 1.32 V at tt (at 6 um the tails were late at fast_hot and
   reached 1.35 V). With the tail reference decoupled to vcc it is 5 um
   (section Power-up).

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

Vce not read after every run
   The pam4 bench read the largest Vce after its power-up and pattern runs
   only, and the delay run's largest Vce at fast_hot was 0.6 mV above the
   printed figure (an offset DAC bit). Every run of the pam4, pam4_64 and
   pam4_160 benches, both transfer sweeps of the dc bench, the three step
   transients of the ef bench and every operating point and transient of
   the trim now print vce_max_v, and each is held to 1.5 V by a row. The
   sweeps reach 0.6 V differential at the pins, three times full scale,
   where the swept input follower sees 1.44 V at slow_cold. The ac bench's
   operating points are the dc bench's "a selected" and "b selected" states
   (the same sources and load at zero input), and at tt all 166 class
   figures of the two agreed within 3 uV.

Pattern run started away from its thermal mean
   The pattern run started from an operating point with both inputs at
   full-scale low, and the die then warmed toward the pattern's mean through
   the 48 symbols, so the levels drifted by 5.4 mV/ns at tt (least-squares
   drift of the samples). Each path now rests at its pattern's mean level
   until its first symbol. The drift left is 0.5 mV/ns at tt and -0.8 mV/ns
   at slow_hot on the schematic core, and below 0.1 mV/ns on the 160-symbol
   pattern.

Pattern breakpoints in the power-up run
   The pattern sources started at the beginning of every run, so their
   breakpoints fell into the power-up run, and the 160-symbol pattern put
   them across the supply ramp, where the slow_hot run stopped with
   "timestep too small". Runs 1 and 2 now place the pattern at 20 ns,
   beyond their end.

Drawn core
----------

Split-tail emitter nets left unnamed by the extraction
   signoff names an extracted net after the schematic only where the match
   is unique. The 32 split-tail emitter nets are interchangeable, so they
   came out as ``emitter_...``, and every probe of a tail's Vce
   (``v(xdut.xcore.deg_a1p)``) failed. Each emitter strap now carries a
   label with its tail's schematic name.

TopVia1 enclosure
   The first vcc via stacks filled the whole width of the TopMetal1 bus,
   which must enclose TopVia1 by 0.42 um (TV1.d, 12 errors). The stacks now
   stop 0.5 um inside the bus.

Peaking from the split-tail buses
   In the first channel the two split-tail buses ran side by side with the
   input buses, which put 15.8 fF between ofsa_p and ofsa_n, across R_deg,
   and the gain at 28 GHz rose to 3.7 dB above the gain at 1 GHz (0.7 dB on
   the schematic). Each split-tail bus now lies beside its own side's input
   bus, and one strap ties each data emitter to the tail collector below it.

Output follower peaking under supply excitation
   With the core first drawn the ef bench gave 3.43 dB of peaking at tt on
   the n output follower, in the runs that drive the supply. The
   data-collector and split-tail nets follow vcc, and their capacitance to
   the substrate drew supply ripple through the core loads, which put a
   notch near 45 GHz into the core output's supply response. The clock,
   collector and input buses now run over n-well tied to vcc, with vcc
   shields on both sides of the collector pair, so most of that capacitance
   goes to vcc.

Buses across one row of sixteen
   The first drawn core placed each array as one row of sixteen instances,
   with split-tail, data-collector and input buses 114 um long, and the
   pam4 bench at tt read RLM 0.9687 with the core extracted against 0.9925
   on the schematic. With every wiring capacitance of the extracted core
   removed it read 0.9925 again. Each array is now two rows of eight: a
   column holds two data instances and two tails of one polarity, stacked
   and abutting, and the columns run p n n p, mirrored about the centre. The
   buses are 60 um long, each split-tail net fell from 33 to 23 fF, each
   data-collector net from 39 to 28 fF and each input net from 24 to 13 fF,
   and the cell from 14,700 to 11,600 um2. Most of what is left on the
   split-tail nets is the strap down each column and the kit cell's own
   emitter metal.

Input nets and RLM
   In pam4 runs at tt on the extracted netlist with chosen capacitances
   removed, the input nets weighed as much as the split-tail nets, and
   without their wiring RLM rose by 0.009 while the ac response did not
   move. The in_p and in_n buses first ran side by side with 5.9 fF between
   them. The p buses now run between the two data rows and the n ones
   between the outer data row and the tails, which leaves 0.5 fF between
   the input nets and 1.5 fF between the split-tail nets.

Floating collector shield
   When the split-tail channel lost its n-well the vcc spines were cut back
   to the last n-well tap and no longer reached the inner vcc shield of the
   collector channel. LVS passed, because a floating wire with no device on
   it changes no connection, but the extraction showed the shield as an
   unnamed net with 3.2 fF to col_a_n. The spines now run to the shield.

Clock into the tail bias
   The narrower core first put the tail_bias join 0.7 um beside the ck_p
   join (1.7 fF), and with the clock driven at its crossing the ef bench
   gave 0.94 dB of peaking on the p output follower at slow_cold. The join
   now runs 3.3 um from the ck_p join (0.35 fF).

Feedthrough through the quads
   Feedthrough at 28 GHz was -44.2 dB at tt with the core first extracted,
   against -66.5 dB on the schematic. About 1 fF between each quad's
   collector and emitter couples the inactive cell's collectors into the
   quad sums, and the off quads of one cell feed it into sum_n and sum_p
   with opposite signs, so it does not cancel. The collector via stacks now
   stand 1.6 um from the emitter bar instead of 0.3 um, which brings the
   coupling to 0.75 fF. The rest lies inside the kit's Nx=4 cell, whose
   collector bar runs 0.25 um from the emitter fingers, and cancelling it
   would take an equal coupling from each collector net to the other quad
   sum, 21 um away.

Peaking and overshoot of the extracted core
   With the core first extracted the gain at 28 GHz stood 1.65 dB above the
   gain at 1 GHz at tt (2.37 dB at slow_cold), and a 200 mV differential
   input step overshot by 20 % at tt, against 10.6 % with the core's wiring
   removed (a step deck on the ac bench's circuit, run by hand). R_deg is
   now 0.9 um long instead of 1.05 um, and a 2.6 by 2.6 um cap_cmim (about
   10 fF) from each core output and each dummy load to vcc sits under the
   vcc band. The 28 GHz gain is then 0.56, 1.02, 0.20 and -0.01 dB above
   the 1 GHz gain at tt, slow_cold, slow_hot and fast_hot, the step
   overshoots by 9.7 % at tt, the gain rises by 0.9 dB, and the bandwidth
   at slow_hot falls from 56 to 48 GHz. Output capacitance alone (10 to
   30 fF) flattened the response but left RLM at tt at 0.981, R_deg at
   0.9 um alone left 13 % overshoot, R_deg at 0.8 um with 10 fF gave
   46.6 GHz at slow_hot, and R_deg at 1.2 um gave RLM 0.977 at tt. At tt
   RLM is limited by the inner levels' spacing, which capacitance on the
   split-tail, input and collector nets spoils, and at slow_hot by
   compression, which a shorter R_deg worsens.

Stretch RLM at 64 GBd missed at slow_hot
   With the core extracted the pam4_64 bench reads RLM 0.965 at slow_hot
   against the stretch row's 0.97 (.ci/run of revision 8b26994), where the
   schematic core read 0.981 (revision 7580256); the other corners read
   0.987 to 0.990. The levels there are -279.6, -94.1, 100.3 and 286.8 mV:
   the outer levels come in by 5.0 and 4.1 mV against the 56 GBd bench at
   the same corner (-284.6 and 290.9 mV, another pattern) while the inner
   ones hold within 0.4 mV, the inner eye is 142.8 mV and the post-cursor
   +6.1 mV (+1.6 mV at 56 GBd). That points to the outer levels not being
   reached within a 15.6 ps symbol; no step run has shown it. The drawn core
   was tuned for its least overshoot at tt, and slow_hot has the least
   bandwidth (48.5 GHz). Runs of pam4_64 at slow_hot on revision beb3b3b,
   one at a time with ``signoff sim``:

   * Attempt 1, the core's output capacitance: cap_cmim 2.2 and 1.8 um
     square instead of 2.6 (layout and schematic) gave RLM 0.9656 and
     0.9661, bandwidth 49.6 and 50.5 GHz; at tt RLM 0.990 at both rates.
   * Attempt 2, the core's degeneration: R_deg 1.0 and 1.05 um instead of
     0.9 gave RLM 0.9652 and 0.9649 (0.992 and 0.993 at tt, with 0.6 and
     0.9 dB less gain).
   * The schematic core (``--schematic``, no wire loads) reads 0.968, so
     the core's layout costs little of the miss.
   * Re-reading the waveform of the .ci/run of revision 8b26994 with the
     pam4 reader at sample instants moved by -2, +2 and +4 ps
     gives RLM 0.944, 0.967 and 0.941, with the inner eye 78, 96 and
     -26 mV against 143 mV at the bench's instant, so the bench samples
     at the eye's centre and the eye is about 8 ps wide at slow_hot.
   * Moving the data against the clock (``--at phase_skew``) by -4, -2,
     +2 and +4 ps gives RLM 0.978, 0.976, 0.947 and 0.926, all free of
     symbol errors.

   The miss follows the timing of the selection within the symbol and not
   the core's load or degeneration. Neither change was kept.

   * Attempt 3, once the rest of the specification was built, the
     compensation of the level-shift dividers, which sets how a level is
     reached within a symbol (revision 0e007d8, scratch copies, one
     pam4_64 run at slow_hot each): the input buffers' bypass at 50 and
     37 um instead of 43 gave RLM 0.9642 and 0.9664, and the output
     driver's bypass at 40 and 30 um instead of 34.5 gave 0.9604 and
     0.9702.

   Less bypass in the output driver meets the stretch row at slow_hot by
   0.0002 in that one run. With 30 um, single runs also gave RLM 0.9899 at
   56 GBd and 0.9902 at 64 GBd at tt, and at slow_hot 48.6 GHz of bandwidth
   and 3.09 dB of gain (3.21 dB now). It leaves that divider
   under-compensated, which moves the step response and the settling at
   every corner that the bypass was sized for, so it would need the whole
   check, the records and the model's figures again. It is not kept while
   the stretch row gates nothing, and the row stays listed in
   signoff/pending with its figure of 0.965.

Drawn signal and clock paths
----------------------------

The output driver, the input buffer and the clock amplifier are drawn by
layout/lenmux_outdrv.tcl, layout/lenmux_inbuf.tcl and
layout/lenmux_clkamp.tcl on the procedures of layout/common.tcl (kit cells,
PCells, resistors with their EXTBlock marker, capacitors, via stacks, taps,
pins and net labels). Every figure below is at tt, from one ``signoff sim``
run of the named bench on the stated revision, unless it says otherwise.

Layout builds that lost each other's PCell files
   A .ci/run of revision bf52462 ended SIGNOFF FAIL because the core-load
   fault's build (``make -B layout all``) stopped on FileNotFoundError for
   rfnmosHV_code_pre.py. The kit's PCell library writes each preprocessed
   module under a fixed name in the temporary folder and removes it after
   loading, and the other fault's build, run beside it by signoff, loaded
   the library at the same moment. layout/pcell.py now gives each PCell run
   a temporary folder of its own and writes its GDS under a scratch name
   that it moves into place whole, and the EXTBlock markers are written the
   same way. Ten builds of all four layouts, two at a time in two clean
   clones, passed (records/layout_builds.txt).

Input buffer
   The followers and their sources are each a row of eight Nx=2 PCells in
   the order p n n p p n n p, the two 43 um bypass capacitors lie below the
   followers with their bottom plate on ef_p and ef_n, and the termination
   and its centre-tap capacitor sit beside the input pins. The first cut
   read 61.2 GHz against 69.3 GHz with the buffer's schematic (ac bench,
   core extracted). ef_p and ef_n carried 63 fF each, 13.8 fF of it
   between the two, which counts twice in the differential load. With
   narrower ef buses 1.8 um apart and the bottom plates reached through
   fingers instead of full-width extensions, the coupling is 4.6 fF and
   the bench reads 63.2 GHz (branch h-inbuf, e4b977f). About 19 fF a side
   is the Metal5 bottom plate's own capacitance to the substrate, which the
   kit's MIM model leaves out. Removing the remaining wiring capacitance
   of chosen nets in hand-run decks gave +4.6 GHz for ef, +2.3 GHz for out
   (28 fF each), +0.7 and +0.5 GHz for src and col, and +0.3 GHz for in.
   DRC first failed on via enclosure at the centre-tap stack (M3.c1, M4.c1,
   V3.c1, V4.c1), on a Metal1 joint of the gate diode 0.01 um from its
   source strip (M1.a, which would have shorted gcas to gcas_m) and on a
   0.1 um Metal3 gap (M3.b). The source emitters first had two via2 cuts
   each at their resistors, 0.8 mA against 1.02 mA, which DRC does not
   check; they now have seven.

Output driver
   The pair is two rows of sixteen one-emitter instances whose columns run
   n n p p p p n n, mirrored about the axis, so both centroids lie on the
   axis. Each Nx=4 tail lies under the two pair columns of its own
   polarity, so its 4.25 mA comes straight from the emitters above it. The
   Nx=8 cascodes are mirrored about the axis, each termination sits above
   its cascode's collector, and the followers, the bypass capacitors
   (bottom plate on ef), the level shifts and the follower sources form a
   side section for each polarity. With the driver extracted the ac bench
   reads 55.2 GHz against 69.3 GHz on its schematic (branch h-outdrv,
   bdf1ec0; 53.4 GHz on the first cut). Hand-run decks with chosen nets'
   wiring capacitance removed gave:

   ================= ============= =======================
   Nets              Wiring        Bandwidth without it
   ================= ============= =======================
   base_p, base_n    45.5, 46.3 fF +5.1 GHz
   ef_p, ef_n        38.2 fF       +4.4 GHz
   in_p, in_n        5.9 fF        +2.2 GHz
   out_p, out_n      12.3, 12.1 fF +1.5 GHz
   col_p, col_n      72, 69 fF     +1.4 GHz
   src_p, src_n      18.9 fF       +0.7 GHz
   tail_p, tail_n    91, 89 fF     -0.4 GHz
   all of it                       69.9 GHz
   ================= ============= =======================

   From the first cut, the ef plate reaches the followers through narrow
   fingers (ef 42 to 38 fF), the base buses are 0.4 um wide and 3.2 um
   apart instead of 0.8 and 1 um (base 56 to 45.5 fF), and the Metal2 over
   each stripe of the follower-source NMOS stops 1.5 um short of its far
   end (base to src 8.3 to 5.1 fF). The base buses are about 110 um long
   because sixteen pair instances a side set them, and the bypass bottom
   plate on ef is 1,274 um2 of Metal5, so most of this is built into the
   plan. DRC first failed on a pin drawn past its plate (Pin.f_M2), on a
   termination's EXTBlock 0.035 um from the cascode's pSD (EXTB.c, pSD.b),
   on a tap strip 0.29 um from the source HBTs' pSD (pSD.b) and on a gate
   bar that touched the 10.17 um PMOS's active corner (Cnt.f, Gat.d).

Clock amplifier
   A bias column at the left holds the terminations, the duty-trim
   cascodes (mirrored about the axis), the PMOS mirror and the level
   string under the four large capacitors, and the three stages follow from
   left to right. Each stage mirrors about the axis, and each half keeps
   one signal chain, so no p and n wires cross. In the extracted netlist
   every stage's p and n nets agree within 0.01 fF, and only in (0.11 fF),
   the trim nodes (0.85 fF, from the two hold resistors' lengths) and dcc
   (0.27 fF) differ. The follower outputs carry the most: ef1 and ef2 about
   41 fF and out 62.9 fF a side, of which about 20 and 40.6 fF is coupling
   to the follower sources' cascode through their interleaved finger
   straps. With the clock amplifier extracted (core extracted, the rest
   schematic) the pam4 bench read RLM 0.9901 and no symbol error (branch
   h-clkamp, 7db3de6), against 0.9894 with its schematic. DRC first failed
   on the tap strip and the reference and hold resistors 0.07 to 0.3 um
   from the HBTs' pSD (pSD.b, EXTB.c), on a lane drawn with its corners in
   the wrong order (a 30 um Metal3 plate, Slt.c.M3, shorting every lane),
   on gate bars running over a neighbour's fingers (M1.b), on via pads
   0.02 um past a lane's end (M3.a, M3.b) and on a via1 landed on an rppd
   head's own vias (V1.b). LVS first shorted ctap to casc_base, because
   the upper capacitor pads were drawn while the half's side was still
   that of the lower half.

Clock amplifier followers with the amplifier extracted
   With the clock amplifier extracted in the macro (revision 8079115), the
   ef bench at tt read 8.6 dB of peaking against the row's 1 dB and
   1.35 mV of ripple against 1 mV, where the amplifier's schematic reads
   0.50 dB and 0.62 mV (revision a24dc15). A copy of the bench that prints
   each follower's figure shows three misses. Under supply excitation with
   the clock static, stage 1's followers peak by 8.6 dB (load1 to ef1),
   stage 3's by 4.1 dB and stage 2's by 2.3 dB. With the clock driven
   differentially, stage 3's follower (load3 to ckq) peaks by 3.1 dB. After
   the input step, stage 2's follower output ef2_p moves by 1.35 mV
   between 0.5 and 1 ns. The supply-driven peak is a notch near 50 GHz in
   load1's supply response, where ef1 does not dip with it. Removing chosen
   capacitances of the extracted amplifier in copies of the deck gave:

   ============================================== ============================
   Removed                                        Largest load1 to ef1 ratio
   ============================================== ============================
   nothing                                        2.65 (8.5 dB) at 50 GHz
   every capacitance of tail1, tail1_c, tail1_e*  0.99, no peak
   the tail cascodes' drain to source (3 stages)  0.99, no peak
   four fifths of it                              1.12 (1.0 dB) at 71 GHz
   three fifths of it                             1.29 (2.2 dB) at 63 GHz
   every capacitance of load1, ef1, trim or bias  2.0 to 2.9
   ============================================== ============================

   The tail cascode's interleaved drain and source straps (Metal1, Metal2
   and Metal3 on every finger at a 0.83 um pitch) put 40.6 fF between tail1
   and tail1_c. The pair's common emitter follows the input common mode,
   which follows VCC, and that capacitance turns it into collector current
   in the conducting side's load. The clock-driven peak of stage 3 goes
   with the follower sources' cascodes, whose straps put 40.6 fF of out and
   about 20 fF of ef1 and ef2 onto efsrc*_c: without those six
   capacitances it is gone, while the supply-driven peak grows to 11.7 dB.
   Without any wiring capacitance of the amplifier the ripple stays at
   1.38 mV, so it does not come from the wiring. The MOS finger straps would
   need the drain and source on separate metals, and by a hand estimate the
   Metal1 of the PCell's strips alone holds about a third of the coupling,
   so no strap layout was found that would reach a fifth of it. Until the
   amplifier is reworked, the macro's configuration takes its schematic,
   which carries no estimated wire loads now that it must match the
   layout, and signoff/clkamp.toml signs off the drawn amplifier on its
   RLM row. The item is listed in signoff/pending.

Shared procedures
   The three scripts first carried their own taps and via stacks. They now
   share ptap, ntap and stack from layout/common.tcl, where stack grows
   each metal past the cuts (0.07 um, 0.12 um of Metal5 under TopVia1 and
   0.45 um of TopMetal1), because the maximal deck's endcap rule V1.c1
   fails for some via boxes when the metal is exactly the cut box. With the
   shared ntap the buffer's n-well tap grew to the edge of its Metal1 and
   came 0.27 um short of the PMOS thick oxide (TGO.b); its diffusion is
   drawn 0.2 um inside the Metal1 again. The EXTBlock marker, the
   resistor's length plus 1.22 um, is now rounded up to 10 nm: for the
   buffer's 0.885 um resistors it was off the 5 nm grid (16 off-grid
   errors) and covered the heads' poly by 0.178 um against Rppd.d's
   0.18 um. The MOS strapping stays in each script, because each block
   straps its PCells to its own buses.

Current density
   Each DC path is sized for the kit's maximum current densities (SG13G2
   process specification, section 2.15, for 11 years at 105 C, which
   covers 85 C): Metal1 1 mA/um, Metal2 to Metal5 2 mA/um, TopMetal1
   15 mA/um, 0.4 mA a via from Via1 to Via4, 1.4 mA a TopVia1 and 1.2 mA/um
   of rppd width. The widest paths:

   ======================================== =========== ==========================
   Path                                     Current     Drawn
   ======================================== =========== ==========================
   driver vcc rail                          34 mA       TopMetal1 6 um
   driver termination feed                  17 mA       27 TopVia1, rppd 24 um
   driver output plate                      17 mA       Metal2 23.9 um
   driver cascode collector                 17 mA       about 90 Via1
   driver cascode emitter plates            17 mA       Metal3, Metal5 14.8 um
   driver collector buses                   8.5 mA      Metal4, Metal5 5 um
   driver tail strips to vee                4.25 mA     Metal2 7.9 um, rppd 8 um
   driver vee rail (each half)              22 mA       Metal1 to Metal3 7 um
   driver ef bar                            4 mA        Metal5 2.55 um
   buffer vcc bus                           9 mA        TopMetal1 6 um
   buffer vee bus                           8.8 mA      Metal1 and Metal2 5 um
   buffer collector resistor stacks         4.1 mA      70 vias, 24 TopVia1
   buffer src buses                         3.1 mA      Metal2 1.8 um
   clock amplifier vcc (each half)          22 mA       TopMetal1 4 um
   clock amplifier tail strip and riser     6 mA        Metal3 3.4 and 3.5 um
   clock amplifier cascode to load          6 mA        Metal1 7.2 um
   clock amplifier stage 3 source bus       6 mA        Metal2 and Metal3 1.5 um
   ======================================== =========== ==========================

   The stage 3 source bus of the clock amplifier sits at the limit. The
   kit cells' own bars are as the kit draws them. The kit's latch-up rule
   never flags an HBT, because the npn13G2 cell lies wholly in pSD, so the
   substrate taps keep the 20 um of LU.a and LU.b by construction.

Bandwidth with the whole signal path drawn
   With all four blocks extracted the ac bench reads 37.4 GHz at slow_hot
   against 48.5 GHz with the core alone (``signoff sim signoff/lenmux.toml
   ac --corner slow_hot`` on revision 4729d74), and the .ci/run of revision
   5bb834a, with the clock amplifier's schematic, gives the same figure,
   so the specification's 32 GHz holds and the 45 GHz stretch row is missed
   there. The stretch
   rows are measured and not tuned for, and the miss is listed in
   signoff/pending.

Figures that moved with the driver and the buffers drawn
   Against the .ci/run of revision 82787bc (core alone drawn), the .ci/run
   of revision 0b322b3 (core, output driver and input buffers extracted,
   the clock amplifier's schematic) moved these rows by more than their
   noise. The bandwidth fell from 48.5 to 69.3 GHz over the corners to 37.4
   to 51.7 GHz (37.4 at slow_hot), mostly through the driver's base and ef
   nets and the buffer's ef nets (entries above). The gain at 1 GHz fell by
   0.07 to 0.08 dB. RLM at 56 GBd fell from 0.983 to 0.954 at slow_hot and
   from 0.993 to 0.978 at slow_cold, while tt and fast_hot moved by 0.003
   at most, and the 160-symbol RLM held within 0.007. The stretch RLM at
   64 GBd fell from 0.965 to 0.927 at slow_hot and from 0.990 to 0.971 at
   tt. The slow corners, where the output settles least within a symbol,
   lose the most, which follows the lost bandwidth, but no run has traced
   the RLM to single nets. Nothing was
   changed for it, because the locked rows hold (RLM with 0.034 of margin)
   and the stretch rows are measured and not tuned for. The model's level
   and eye differences grew (9.3 mV of level difference at slow_hot, 22.5
   and 28.0 mV of eye difference at tt and fast_hot), and both rows stay
   listed.

Simulation time with the drawn blocks
   With all four blocks extracted the dc bench took 4.8 minutes at tt
   against 2.0 minutes with every block's schematic, and the pam4 bench
   10.5 minutes against 3.5 with the core alone drawn (revision 4729d74).
   The three new blocks bring about 1,600 wiring capacitors into the macro,
   about 1,200 of them between two signal nets, and they fill in the
   sparse solver's factors. In the delay run of the pam4 bench the factor
   time grew from 2.8 s with the schematics to 28.3 s for the same 539 time
   points, and in an operating point and dc sweep of the dc bench from 6.5
   to 52 s, where merging the PCells' MOS fingers into one device each
   changed nothing (85 s either way). With ``.options klu`` the delay run
   factored in 1.6 s, the whole pam4 bench took 3.3 minutes and gave the
   same figures to the printed digit (RLM 0.9857, levels -318.60, -104.65,
   113.68 and 327.51 mV, power 408.767 mW), and a trim at tt and seed 1
   took 3.7 minutes instead of 8.0 with the same codes and residuals. KLU
   is set in the pam4, ef and model decks and in the trim. It warns of a
   singular matrix on the first Newton pass of every operating point and
   then converges, so the trim and the model bench no longer take that
   warning for a failure, while an error, a timestep too small or any
   other singular-matrix line still fails the run. The ac bench keeps the
   default solver.

KLU operating points at the slow corners
   The first .ci/run with KLU (revision a24dc15) stopped the pam4 bench at
   slow_hot in the macro's configuration and at slow_cold and slow_hot in
   the clock amplifier's: the operating point of the power-up run, with
   the supply at zero, failed dynamic gmin stepping, true gmin stepping and
   source stepping on a singular matrix, and the run gave no value. With a
   1 Tohm shunt from every node to ground (``rshunt=1e12``) the same decks
   converged in dynamic gmin stepping and ran through in 2.3 to 2.8
   minutes. At tt the shunt moved the largest Vce of the power-up run from
   1.33957 to 1.33987 V and left every other figure of the bench as it
   was (RLM 0.9861, levels -322.19, -106.15, 114.19 and 330.10 mV, inner
   eye 187.80 mV, power 408.8 mW). Every deck and the trim that use KLU set
   the shunt with it. Without the shunt, KLU's operating points in the dc
   bench had taken three times the iterations of the default solver. With
   it the dc bench took 1.5 minutes at tt instead of 4.8 and gave the same
   deviation and Vce figures at all four corners as the .ci/run of revision
   0b322b3, except one balanced state's Vce at tt (1.18060 against
   1.18061 V), so the dc bench uses KLU too.

Trim
----

Trim CPU time
   A trim at tt took 145 CPU-seconds a seed: 15 operating points (one only
   to read the supply, code 16 twice a path and once more after each
   search) and five or six duty transients of 663 ps with 3 settling and
   6 measured periods a half. A run of 30 periods a half at slow_hot, seed
   3, showed the output's duty within 0.04 % of its settled value one period
   after the clock starts and within the first period after the swap. Each
   half now settles for 2 periods and measures 3 (377 ps in all), the code
   pins follow vcc through the testbench's own sources, so no operating
   point is spent on reading the supply, and the search reuses the offset at
   code 16. The search and its last step are unchanged. The trim now takes
   100 CPU-seconds a seed at tt. With the former windows and the present
   ones the trim chose the same codes and offsets at tt, seeds 1 and 3, and
   at slow_hot, seed 3, and the duty error moved by at most 0.01 % of the
   period.

KLU in the trim
   With the core alone drawn, KLU made an operating point of the macro
   about 40 % faster and a transient about 16 % faster, but it prints a
   singular-matrix warning on the first Newton pass of every operating
   point, which the trim then took for a failed simulation, so the trim
   kept the default solver. With every block drawn the trim takes half the
   time with KLU, and the trim passes that one warning (section "Drawn
   signal and clock paths", entry "Simulation time with the drawn
   blocks").

Offset DAC
----------

Correction shrinking with temperature
   Parts trimmed at 27 C and held read up to 3.46 mV at 85 C and 3.39 mV at
   -5 C (``make drift SAMPLES=10`` on the schematic core before the
   change). At tt without mismatch the offset DAC's current a step held
   within 0.2 % from -5 to 85 C, while the output change a step fell from
   3.16 to 2.83 mV. The core's share fell by 2.4 % and the output driver's
   gain by 8.2 %, because the emitter resistance of their pairs rises with
   temperature: V_T/I rises in proportion to absolute temperature and
   outweighs the model's 28.5 ohm, which falls by about 7 % from 27 to 85 C.
   The DAC's reference now runs at eight times a bit's current density.
   Part of each bit's 0.12 V emitter drop is then V_T ln 8 and the
   reference's extra drop on its own emitter resistance, the same two terms,
   so the bit currents rise with temperature (11.74, 12.19 and 12.98 uA a
   step at -5, 27 and 85 C). The output change a step then reads 3.382,
   3.380 and 3.347 mV (1.0 % from 27 to 85 C, against 7.0 % before), and the
   reference draws 0.68 mA more a path.

Offset DAC start-up with the wider mirror
   The reference's eight times wider PMOS puts four times the gate area on
   the DAC's ib node, which followed vcc up during a 0.2 ns ramp and left
   the bits off just after it. With the 4 um start capacitor the bits saw
   1.39 V at fast_hot (pam4 power-up run). A start capacitor scaled with
   the gate area (8.4 um) stopped that run on a timestep too small, and a
   6 um one, set on the offset DAC instances, gives 1.33 V at fast_hot.

DAC range and rail share
   Over 200 seeds at tt on the schematic core, the untrimmed output offset
   had sigma 13.75 mV on path A and 14.02 mV on path B. With the first DAC
   (unit 11 uA, -48.7 to +45.7 mV from code 16 at tt) a normal fit put
   0.089 % and 0.113 % of parts at a rail code. The unit is now 12 uA,
   which with the new reference gives -53.3 to +50.0 mV at tt with the core
   drawn, a step of 3.33 mV. A code ends at a rail for an offset above
   51.6 mV or below -48.4 mV. The offsets record (``make offsets
   SAMPLES=200``, core extracted) reads sigma 13.96 and 13.76 mV, mean 3.1
   and 2.3 mV, largest 48.8 and 37.5 mV, none of the 200 beyond a rail, and
   a normal fit puts 0.037 % and 0.028 % of parts at a rail code.

Drift of a trimmed part
   Each part of ``make drift`` is trimmed at tt, 3.3 V and 27 C, and its
   codes are held at -5 and 85 C and at 3.135 and 3.465 V in the same
   simulator session, so that it keeps its mismatch draw. Fresh runs at -5
   and 85 C read the same offsets at code 16 within 0.03 mV. On the
   schematic core, before the core was drawn, every figure of 20 parts was
   within its limit (worst 2.99 mV at 85 C), where the DAC before the
   change above had put three figures of 10 parts outside it.

   With the core drawn (records/drift.txt) one figure of the 20 parts is
   outside the 3 mV limit: seed 5 reads 3.25 mV on path B at 85 C. The
   other worst figures are 2.28 mV at -5 C, 1.66 mV at 27 C and 1.77 mV at
   the supply ends, and the duty error stays within 0.85 % of the period
   everywhere. The part reads 1.34 mV at test, at code 5, and its
   untrimmed offset rises from 37.5 to 38.6 mV at 85 C. Over the 20 parts
   the untrimmed offset moves by 1.5 % of itself from 27 to 85 C, with a
   spread of 0.6 mV about that law. The correction moves by 0.37 mV at
   every code below 16, because the DAC's three low bits run at one eighth
   to one half of the other bits' emitter density and gain 1.2 to 2.2 % on
   them from 27 to 85 C, and by about 1 % of itself besides. A DAC-only run
   at tt with the reference at sixteen times a bit's density (instead of
   eight) left the low bits' gain at 1.1 to 1.8 %, so the miss is listed
   in signoff/pending and not mended.

Crossed corners
---------------

The ac, dc, ef, pam4 and trim benches ran once at six crossings that the
specification's ranges allow (``make crossings``, records/crossings.txt,
core extracted): slow transistors at 3.465 V and -5 C, fast transistors at
3.135 V and 85 C, and typical MOS at 3.3 V and 27 C with the passives and
the HBTs at each end, together and crossed. The first run stopped the
power-up run of the pam4 bench with fast transistors at 3.135 V and 85 C on
a timestep too small in the bias stack, during the 0.2 ns supply ramp. The
same deck with a step limit of 5 ps instead of 20 ps ran through, so the
pam4 benches' power-up run now uses it. In the record every row is met at
every crossing. The closest figures are the largest Vce of the pam4 bench,
1.456 V with slow transistors at 3.465 V and -5 C (core split tails just
after the supply ramp, while the tail reference is still rising), the
largest static Vce, 1.438 V there, the emitter-follower peaking, 0.90 dB
with the passives wcs and the HBTs bcs, and the RLM, 0.986 with fast
transistors at 3.135 V and 85 C.

Model
-----

The model (model/lenmux.sv) takes every parameter from the block runs of its
bench at the same corner (benches/model_blocks.inc): an ac run of each path
with its clock static for the path's and the driver's responses, a dc sweep
of each path for the compression and offsets, a 420 ps transient with
opposite full-scale inputs for the selector's delay, skew and edge, two
with equal inputs for the glitch, and a 40 ns step for the self-heating
tail. The block runs and the model's own figures form the short bench
model_fit, and the bench model adds the 384-symbol transistor run and the
comparison, so the model's gain is read as model_fit.gain_db and the
core-load fault that must move it reruns about 3 minutes a corner instead
of about 16. The figures below come from refits on the block and pattern
runs of one ``signoff sim signoff/lenmux.toml model`` run at each corner, so
every variant meets the same transistor runs.

Inner eye wider in the model than in the transistors
   The model's inner eye over 384 symbols a path is wider than the
   transistors' by 14.5 mV at tt and 21.8 mV at fast_hot, against the
   project's limit of 10 mV. A regression of the output at the symbol
   centres on the neighbouring symbols shows where: after a switch from one
   path to the other, the transistors' output overshoots by 7.7 mV for each
   level step of the other path's last symbol at tt, and the model's by
   2.3 mV. The same overshoot is seen in the transient with opposite inputs
   (342 mV at the sample instant against 329 mV settled). Fed with the
   transistors' own core waveform, the driver's small-signal fit gives
   341.5 mV there, so the overshoot is set by the core node's waveform: it
   overshoots its level by about 1.5 % after each switch, which the
   selector's fitted shape (a tanh edge through a second-order section)
   does not follow within the window that the fit can use. Attempts, each
   with its figures at tt (eye error, level error):

   1. Driver as one pole from its ac response (4.6 % rms error of the fit),
      the selector's edge as a tanh of the core's 10 to 90 % time, the
      glitch read from its peak: 9.8 and 2.9 mV, but the symbol samples
      differ by 11.8 mV rms and the overshoot after a switch has the wrong
      sign (+2.7 mV a level step).
   2. Driver as a second-order section with a zero (0.19 % rms error of the
      fit): 11.9 and 2.4 mV, 6.4 mV rms.
   3. The selector's edge through a lag, then through a second-order
      section, fitted to the core's moves: 12.5 and 1.8 mV, then 14.0 and
      2.5 mV.
   4. The selector's shape and the clock delay fitted so that the model's
      own output follows the transistors' in the opposite-input run: 11.3
      and 3.4 mV, with the section's q falling to 0.32.
   5. The driver's dynamics fitted in the time domain to that run, the
      transistors' core as its input: 15.4 and 6.6 mV.
   6. The glitch made to follow the mean of both paths instead of scaling
      the mixed core (both quads conduct at a crossing, so opposite inputs
      give no glitch): 14.1 and 1.8 mV.

   The model keeps variants 2, 3 (second-order section) and 6. Variant 2
   halves the rms difference of the samples, variant 3 lets the selector
   follow the core in volts at slow_hot (next entry), and variant 6 is what
   the equal-input runs show. Row model_eye is listed in signoff/pending. The next place to look is a core node model of its
   own, a pole after the selector that the path's response then excludes.

Outer levels beyond the transistors' at slow_hot
   The selector's shape was first fitted to the core's moves scaled between
   the levels that the core reaches midway between edges. At slow_hot the
   core does not settle within a window, so those levels fall short of the
   static ones, and the model, which moves to its static levels, put the
   outer levels 12.0 mV beyond the transistors' (eye error 10.5 mV), against
   the project's limit of 4 mV. Attempts at slow_hot (level error, eye
   error):

   1. Moves scaled to the core's static levels from the dc sweep: 8.6 and
      0.4 mV, but 4.3 and 16.2 mV at tt.
   2. Moves scaled to the model's own core levels at full scale (the ac
      gain with the dc compression), so that the model's core follows the
      transistors' in volts: 7.4 and 4.0 mV, and 2.5 and 14.5 mV at tt.
   3. The compression taken from the gain at 1 GHz about full scale of
      each sign, which is below the thermal time constants, instead of the
      dc sweep: the same compression within 2 % at tt and slow_cold, so it
      was not kept.

   Attempt 2 is kept. The model's outer levels stay 2 to 3 % beyond the
   transistors' at slow_hot and 1.5 % at fast_hot (4.5 mV). In the
   opposite-input run at slow_hot the model's output now peaks where the
   transistors' does (281.7 against 281.6 mV) but crosses zero 2 to 3 ps
   earlier, so the shortfall lies in the way a level is reached within a
   path rather than in the selector. Row model_levels is listed in
   signoff/pending.

Glitch of negative width at slow_hot
   The glitch was first read as its peak share and a Gaussian width from its
   area. At slow_hot the core's signal with equal inputs dips 8 % before an
   edge and rises 7.5 % after it, the area had the opposite sign of the
   peak, and the width came out negative, which the model refuses. Sizes,
   delay and width are now fitted together by least squares to the signal
   over the whole run, against the static level from the dc sweep, with a
   Gaussian at every edge.

Control variables lost between included blocks
   The model bench's transistor run first included pam4_delays.inc and
   pam4_pattern.inc as files, and the pattern run stopped on a stop time of
   zero: the variables that the delay run sets were empty in the next
   block. signoff copies included files into its decks, which is why the
   pam4 benches never met this. The model bench copies the two control
   blocks into its deck.

Tail run held at small steps
   The 40 ns step run first took the whole run at about 20 ps steps, because
   the unused clock pulse source still set a breakpoint at each of its
   corners. The run sets the clock's period to 1 s, and it now takes about
   8 s at tt.

Verilator's default optimisation
   With Verilator's default C++ flag (-Os) a run of 8,192 symbols a path
   took 7.3 s, and with -O2 about 2 s.

Supply rejection
   With 1 V of ripple on VCC and the clock static, the supply bench at tt
   (core extracted) gives -55.0 dB to the differential output at 100 MHz,
   -46.9 dB at 1 GHz and -40.8 dB at 10 GHz. The worst is -32.5 dB with b
   selected at 50 GHz, the top of the sweep, where core_p and core_n carry
   -41.3 dB against -59.0 dB at the input buffers' outputs. Fed one block at
   a time from a clean supply (a scratch copy of the top netlist at tt), the
   selected path's offset DAC sets the low end (-57.9 dB at 100 MHz and
   -49.0 dB at 1 GHz alone). At 50 GHz the drawn core and the clock
   amplifier give -27.9 and -26.8 dB each and partly cancel, and with the
   core's schematic neither exceeds -63 dB. The extraction gives the
   data-pair collectors col_a_p and col_a_n 9.73 and 8.53 fF to VCC (col_b
   9.69 and 8.36 fF), and with the two made equal in a scratch copy of the
   extracted netlist the worst moves from -33.9 to -38.2 dB (a selected) and
   from -32.5 to -35.1 dB (b selected). The layout was not changed for it.

Phase window
------------

``make phase`` steps the clock-to-data skew out from -5 to +5 ps by 2.5 ps
on each side until symbol errors appear. On revision 98d0e2f (core
extracted, tt, the pam4 bench as in that revision; ``tclsh tools/records.tcl phase records/phase.txt 6 2``, the
command that ``make phase JOBS=2`` now runs) the output was free of symbol
errors from -12.5 to +15.0 ps, with the first errors at -15.0 ps (7) and
+17.5 ps (50). RLM holds the specification's 0.92 from -12.5 to +12.5 ps:
0.899 at +15.0 ps, and not monotonic on the late side (0.929 at +10 ps,
0.963 at +12.5 ps). Nothing was changed for it.

CPU time
--------

CPU-minutes of one run of each bench at tt, one ngspice thread
(``signoff sim signoff/lenmux.toml BENCH --corner tt -j 1``, the trim over
its five seeds), both revisions run side by side on 2026-12-20 on the same
loaded machine. Before is revision cbbb6bf (core schematic with estimated
wire loads), after is revision d5eb984 (core extracted, Vce read after every
run, the thermal preamble of the pattern run, the trim on operating points
and shorter duty transients).

======== ====== =====
Bench    Before After
======== ====== =====
ac        0.32   0.30
dc        1.56   1.83
ef        1.51   1.78
pam4      2.54   3.23
pam4_64   2.60   3.40
pam4_160    --   6.86
trim     18.64  14.12
======== ====== =====

The trim is 24 % cheaper; dc, ef, pam4 and pam4_64 grew by 17 to 31 % with the
extracted core's nodes, the Vce reads and the preamble, and pam4_160 is new.
Signoff runs each at four corners.

The benches added with the model take, as wall time of one run with one
ngspice thread while six to eight runs shared the machine (revision
5357b62): model_fit 2.7 to 3.6 minutes a corner (its block runs take about
2.2 minutes at tt and the fits about half a minute), model 14.9 minutes at
tt and 17.4 to 21.6 at the other corners (the 384-symbol transistor run
takes about 10 of them at tt), ports 0.5, supply 0.2 and noise 0.4 minutes
at tt. The model bench at slow_hot is the longest single run of the whole
check. The model-gain fault reruns model_fit alone, so it adds about
4 times 3 minutes and one rebuild of the layout and the model.

The whole .ci/run of revision 8b26994 on a clean clone with an empty HOME
took 25 min 43 s of wall time and 163 CPU-minutes (user and system time of
``/usr/bin/time``, 8 cores, no other run): the tests, signoff/core.toml
(DRC, LVS, extraction, the ac bench at four corners and the layout fault,
about 1.3 minutes) and signoff/lenmux.toml (spec 23 minutes, the two faults
1.6 minutes). Before the drawn core, at revision cbbb6bf, it took 35 minutes
and 164 CPU-minutes ("Facts and traps of signoff, ngspice and the kit",
section CPU).

With the model benches, the whole .ci/run of revision 82787bc on a clean
clone with an empty HOME took 37 min 57 s of wall time and 239 CPU-minutes
(8 cores, no other run): the spec check of signoff/lenmux.toml 29 minutes
and its three faults 6.2 minutes. It is over the 30 minutes that CI aims at.
The model bench at slow_hot (about 22 minutes, most of it the 384-symbol
transistor run) and the trims decide the spec check's length, so a shorter
transistor run in the model bench, which must stay longer than the 13 ns
self-heating tail, is where time would be won.

With the output driver and the input buffers drawn and extracted in the
macro's benches and four more configurations, ``make check`` runs
signoff/lenmux.toml on seven cores beside the four block configurations,
which run one after another on the eighth. The first such .ci/run, of
revision 0b322b3 (KLU in the pam4, ef and model decks and the trim, the dc
bench on the default solver), took 32 min 17 s of wall time and 210
CPU-minutes: the macro's spec check 23.7 minutes and its three faults 6.5
minutes. With the dc bench on KLU and fault builds that no longer rebuild
the model, the .ci/run of revision 5bb834a on a clean clone with an empty
HOME took 27 min 46 s and 184 CPU-minutes (``/usr/bin/time``, 8 cores, no
other run), with these parts:

============================ ======= ======================================
Configuration                Cores   Wall time of its checks
============================ ======= ======================================
signoff/lenmux.toml          7       spec 21.3 min, faults 4.1 min
signoff/clkamp.toml          1       DRC 51 s, LVS 28 s, pam4 at four
                                     corners 12.2 min
signoff/core.toml            1       DRC 71 s, ac at four corners 3.4 min,
                                     fault 37 s
signoff/inbuf.toml           1       DRC 79 s, ac at four corners 3.1 min
signoff/outdrv.toml          1       DRC 62 s, ac at four corners 3.1 min
============================ ======= ======================================

The block configurations took about 28 minutes together on their core, so
the two lanes end within about two minutes of each other. A .ci/run of
revision 5e77891 gave the same figures in 27 min 49 s and 182 CPU-minutes.

The .ci/run of revision b4ed18f, with the project row vce_slow_top (two
more pam4 runs of about 3 minutes each), took 34 min 37 s and 222
CPU-minutes on a clean clone with an empty HOME (8 cores, no other run):
the macro's spec check 26.8 minutes and its three faults 5.2 minutes, over
the 30 minutes that CI aims at. The runs that earlier records time took
no longer (pam4 at tt 2.7 minutes against 3.3, a trim at tt 143 seconds a
seed against 145), and the model bench at tt took 12.3 and 12.5 minutes on
revisions 186212b and 8a7e17e side by side, so the power-up repair costs
no measurable simulation time. The model bench took 13.6 to 14.8 minutes a
corner in this run, with no earlier figure for the same revision. The rest of the difference from
the run of revision 5bb834a was not traced.
