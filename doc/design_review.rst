Design review
=============

The plan was reviewed before design work by reviewers who had no part in it
and were given only the requirements and the plan. They worked concrete cases
by hand from the kit's model cards, and nothing was simulated in the review.
Each finding below was folded into the plan and is now covered by the test or
run in its last column. A second review of the plan added cases S1 to S3,
a review of the drawn core and the model added D1 to D5, and a review of
the built macro at revision cbbb6bf added C1 to C6. A third review, of the
drawn signal and clock paths, the held trim, the model and the release,
added L1 to L8. P1 to P3 are repairs found in use of revision bf52462 and
P4 one of revision 186212b, and E1 to E4 are layout results of the drawn
blocks that moved a row or the check's time.

.. list-table::
   :header-rows: 1
   :widths: 5 9 30 30 26

   * - ID
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - R1
     - serious
     - Clock stages 2 and 3 are driven by emitter followers, so the off device
       of each pair would see 2 V_BE (1.62 V at fast_hot, up to 1.9 V at
       slow_cold), above the 1.5 V limit.
     - HBT cascodes on clock stages 2 and 3 with their bases at VCC - 0.15 V.
     - ``pam4.vce_max_v`` at every corner; the dc bench prints the least and
       largest Vce of every device class with the clock static each way and
       balanced (``dc.vce_least_*``, ``dc.vce_most_*``).
   * - R2
     - serious
     - The gain budget took the emitter resistance as V_T/I. With the model's
       RE of 28.5 ohm per emitter and its high-injection knee the chain lost
       0.4 to 2.3 dB and failed the gain row.
     - Budget with the model's RE and knee, core R_deg about 170 ohm, output
       R_deg about 8 ohm, 400 mVppd input full scale.
     - ``ac.gain_db`` at every corner, with ``gain_inbuf_db``,
       ``gain_core_db`` and ``gain_outdrv_db`` printed by the same bench.
   * - R3
     - serious
     - The offset DAC range was too small, and the kit draws each npn13G2
       instance's area with sigma 10 %, so the untrimmed offset ran out of
       code over five seeds and two paths.
     - Every matched device from at least four separately drawn instances,
       and an offset DAC of plus or minus 0.17 mA per tail.
     - ``make offsets`` (30 seeds at tt, in the offsets record: sigma 11.7
       and 13.9 mV);
       ``trim.codes_at_rail`` at every corner and seed, where a code at 0 or
       31 is a miss.
   * - R4
     - serious
     - rsil's 3100 ppm/K makes a 50 ohm back-termination 67 ohm at slow_hot,
       which starves the output cascode and lowers the output pole.
     - Terminations, loads, degeneration and level shifts in rppd.
     - The ac and dc benches at slow_hot, with the output cascode's least Vce
       in ``dc.vce_least_outdrv_casc``.
   * - R5
     - serious
     - The planted linearity fault (core degeneration at a tenth) could not
       fail the linearity row, because the bench scales its input to 600
       mVppd out.
     - Gain fault on the core loads drawn at half length, linearity fault on
       an output cascode base taken from too long an rppd.
     - ``signoff run`` runs both ``[[fault]]`` entries of the configuration.
   * - R6
     - moderate
     - A duty search that drives the output average to zero also drives the
       mean residual offset, which leaves up to 0.9 % of duty error.
     - Full-scale inputs and a second run with the inputs swapped, so that
       half the difference of the two averages carries no offset. Duty error
       read from the crossings at the midpoint of the two levels.
     - Tests duty-1 and duty-5 of the search tests (D = 0.5 with 1.5 mV
       offsets on both paths reads 0.5 within 0.1 %).
   * - R7
     - moderate
     - A search on the output's sign can end a whole step from zero.
     - A last step keeps the better of the final code and its neighbour.
     - Tests code-2 and code-3 of the search tests (an offset just under one
       step, both signs); ``trim.offset_mv`` at slow_hot.
   * - R8
     - moderate
     - The clock passes three stages more than the data, so a bench that
       places the data by pin timing can open each selection window on a DAC
       edge.
     - The pam4 bench measures the data and clock delays in its own first run
       and places the symbols on the windows.
     - ``make phase``: a sweep of the data against the clock at tt that
       steps out from plus or minus 5 ps until symbol errors appear on each
       side, in the phase record.
   * - R9
     - moderate
     - A capacitively degenerated pair shows a negative input resistance
       over part of the band, which an inductive emitter follower can turn
       into oscillation.
     - Each follower that drives such a pair keeps more series resistance
       than the negative part.
     - ``ef.peaking_db`` and ``ef.ripple_mv`` at every corner.
   * - S1
     - serious
     - With VCC on and iref absent or low, every mirrored current is missing
       and the core and output tails float to about 1.7 to 2.2 V of Vce.
     - Full iref must flow for 4 ns before VCC passes 1.5 V on power-up and
       until VCC falls below 1.5 V on power-down, a rule of the port table.
       The case held for the plan and for the first cut, whose bias needed
       15 to 30 ns to come up after the supply. Short PMOS mirrors and
       start-up capacitors now bring it up within the 0.2 ns supply ramp.
     - The first run of the pam4 bench ramps iref up, then VCC up, then VCC
       down, then iref down, inside ``pam4.vce_max_v``.
   * - S2
     - serious
     - Undriven data or clock pins let the bases of the first HBTs fall, so
       the input followers and the first clock pair see about 3 V.
     - Each termination's centre tap is held at VCC - 0.40 V through about
       1 kohm of rppd from a drop that carries a mirrored current.
     - The dc bench's last state disconnects the data and clock sources;
       ``dc.vce_max_v`` is held to 1.5 V by the configuration's own row
       vce_static.
   * - S3
     - moderate
     - With the clock static one side of each clock pair carries all the
       current and becomes a follower loaded by its tail, which can make the
       follower ahead of it peak or ring. A bench with the clock balanced
       alone hides this.
     - The ef bench runs with the clock balanced and static each way, with
       differential excitation and common-mode excitation through the supply.
     - ``ef.peaking_db`` and ``ef.ripple_mv`` at every corner; a follower that
       no excitation reaches fails the run.
   * - D1
     - serious
     - Once the core is drawn every macro bench simulates its extracted
       netlist, so a gain fault that patches only the schematic reruns on
       the drawn loads and still passes, or fails extraction, which is no
       catch.
     - The core-load fault patches the layout script and the schematic
       together, and its build redraws the core.
     - The fault core_load_half of ``signoff run signoff/lenmux.toml``, with
       the core drawn.
   * - D2
     - serious
     - CI took 35 minutes and 164 CPU-minutes before the drawn core, and the
       drawn core, its configuration and the model add at least 40
       CPU-minutes more.
     - The trim is made cheaper (operating points for the offset searches,
       the shortest duty transients that settle), the model's block runs and
       its own figures form the short bench model_fit, on which the
       model-gain fault reruns, and the CPU time of every bench is recorded.
     - CPU per bench and the whole CI time in the design notes.
   * - D3
     - serious
     - RLM is near 1 for the model and the transistors alike, so a model
       with no compression, glitch or thermal tail still agrees on RLM, and
       the 48-symbol pattern is shorter than the self-heating tail.
     - The model bench also compares each mean level and the inner eye
       height with the transistors on a longer pattern, as rows of the
       project's own.
     - The model bench compares the four mean levels and the inner eye
       height over 384 symbols a path (13.7 ns) at every corner, rows
       model_levels and model_eye of ``signoff run signoff/lenmux.toml``;
       the model bench's tests show that a model without its compression, or
       with one pole in each path instead of two, misses model_levels at tt.
   * - D4
     - moderate
     - Dropping the core's wire loads once it is drawn also drops those of
       wires that leave the cell, and a tail reference of one Nx=2 device
       cannot match two one-emitter cells in LVS.
     - The wire loads of the split tails, the tail bias and the cascode base
       sit in the top netlist. The tail reference is two one-emitter
       replicas of a tail instance, each with its own emitter resistor.
     - LVS of the drawn core in ``signoff run signoff/core.toml``; the top
       netlist's wire loads.
   * - D5
     - moderate
     - An eye from the model at a given seed but with untrimmed parameters
       closes each eye by about 9 % of the level spacing at one sigma.
     - ``make eye`` trims the part at its seed before it takes the model's
       parameters.
     - ``make eye CORNER=tt TEMP=27 SEED=1``: its record lists the trimmed
       codes and residuals and the parameters taken with those codes.
   * - C1
     - moderate
     - The largest-Vce probe followed the power-up and pattern runs of the
       pam4 bench but not its delay run, whose largest Vce at fast_hot was
       0.6 mV above the printed figure.
     - Every run of every bench that drives the macro prints vce_max_v: the
       three pam4 runs, both dc sweeps and its static states, the ef step
       transients and every operating point and transient of the trim. The
       ac bench's operating points are the dc bench's static states.
     - ``pam4.vce_max_v`` (locked row vce), ``dc.vce_max_v`` (vce_static),
       ``ef.vce_max_v`` (vce_ef), ``trim.vce_max_v`` (vce_trim),
       ``pam4_64.vce_max_v`` (vce_pam4_64) and ``pam4_160.vce_max_v``
       (vce_long) at every corner.
   * - C2
     - moderate
     - The pattern run started with both inputs at full-scale low, so the
       die warmed through the pattern and the levels drifted by about
       5.5 mV/ns at tt.
     - Each path rests at its pattern's mean level until its first symbol.
     - ``pam4.drift_mv_per_ns`` at every corner.
   * - C3
     - moderate
     - A post-cursor of about -8.5 mV per level step made RLM depend on the
       pattern (0.991 on 48 symbols, 0.975 on 160 at tt), and the bench did
       not show it.
     - The pam4 benches print the inner eye height and the post-cursor.
       The level-shift bypasses were resized for a flat step, and the drawn
       core's degeneration and output capacitance for its least overshoot.
     - ``pam4.inner_eye_mv``, ``pam4.postcursor_mv`` and the rows rlm_long
       and function_long on the 160-symbol pam4_160 bench, at every corner.
   * - C4
     - moderate
     - The output drifted by 3.2 % over 5 ns after a full-scale step, from an
       unnamed block.
     - The tail is the output pair's self-heating (3.3 % at tt, 12.8 ns).
       It is kept, and its size and time constant are in the design notes.
     - rlm_long and function_long at every corner, slow_hot among them.
   * - C5
     - moderate
     - The core data pairs ran at up to 0.53 V of forward base-collector
       voltage at slow_cold, and the cascode-base sink was forward-biased
       by about 1 V after the supply ramp, which the Vce rule cannot see.
     - The dc and pam4 benches print the largest forward base-collector
       voltage of each device class. The sink's cascode gate is lifted with
       the supply ramp. The data pair's margin is about 70 mV before its fT
       knee, and a larger margin would come out of the tails' headroom.
     - ``dc.vbc_most_*`` and ``pam4.vbc_most_*`` at every corner.
   * - C6
     - minor
     - The output carries a glitch of about 15 mVpp at every clock crossing
       with both inputs static, and no bench measured it.
     - The pam4 benches print it. The quads and the data collectors are
       drawn mirrored about the core's axis.
     - ``pam4.glitch_mv`` at every corner.
   * - L1
     - serious
     - The output-driver fault patched only the schematic, so once the driver
       was drawn the dc bench would simulate the unpatched layout and the
       fault would not fail linearity.
     - The patch changes layout/lenmux_outdrv.tcl (the length of xr_cb,
       which stands in one place) with the schematic, and its build redraws
       every layout.
     - ``signoff run signoff/lenmux.toml``: the faults item, fault
       outdrv_cascode_base on spec:linearity.
   * - L2
     - serious
     - A block's own configuration supplies only that block, and the pam4
       decks included only the top netlist, so ngspice would stop on an
       unknown subcircuit; with schematics included, the other drawn blocks
       would come in without wiring.
     - benches/cells.inc includes every leaf cell, the drawn blocks as
       their extracted netlists; the ac and pam4 decks include it. signoff
       replaces the blocks that it supplies.
     - ``signoff run`` of signoff/outdrv.toml, signoff/inbuf.toml and
       signoff/clkamp.toml.
   * - L3
     - serious
     - All offset-DAC bits at the LSB's emitter density would put 31
       collectors a side on each split tail and move the degeneration zero
       from about 31 to about 15 GHz.
     - Not built yet: the drift repair belongs to the work on the held
       trim, which keeps at most six collectors a side.
     - Pending: ``make drift`` and the ac, pam4 and power-up figures with
       the new DAC (row drift in signoff/pending).
   * - L4
     - serious
     - A project row missed after three attempts leaves the verdict OPEN,
       and a release run fails it unless it carries out_of_reach with three
       attempt files of different content.
     - Not built yet: attempt files under records/attempts/ and
       records/release.txt belong to the release work.
     - Pending: the release run.
   * - L5
     - serious
     - ``make check`` ran the configurations one after another and stopped
       at the first failure, so three more configurations would bring CI
       past its 30-minute aim and hide every later verdict.
     - ``make check`` runs the macro's configuration on seven cores beside
       the four block configurations, which run one after another on the
       eighth; every configuration is judged and the worst exit status is
       returned.
     - .ci/run: every configuration's verdict; its wall time in the design
       notes.
   * - L6
     - moderate
     - A core output pole after the selector only lags, the opposite of the
       overshoot that the transistors show after a switch, and no block run
       steps the inactive input near a switch.
     - Not built yet: the block run with the inactive input stepping at the
       window's centre belongs to the work on the model's levels and eye.
     - Pending: rows model_levels and model_eye.
   * - L7
     - moderate
     - The bypass capacitors' bottom plate lies on the follower side, but
       the schematics gave the follower node first, which LVS takes for the
       top plate.
     - The four level-shift bypass capacitors give the follower node second
       (xc_shift_p base_p ef_p, xc_shift_p out_p ef_p).
     - LVS of signoff/outdrv.toml and signoff/inbuf.toml.
   * - L8
     - moderate
     - The extraction leaves interchangeable emitter nets unnamed, so every
       Vce probe on the follower sources and split tails would fail.
     - Every such strap carries a label with its schematic name.
     - The dc, ef and pam4 benches of signoff/lenmux.toml with the core,
       driver and buffers extracted, and the pam4 bench of
       signoff/clkamp.toml with all four, every Vce probe read.
   * - P1
     - serious
     - Two layout builds at once (two fault builds that signoff runs side by
       side) lost the PCell library's temporary file and stopped the check
       at revision bf52462, 1 time in 10.
     - layout/pcell.py runs every PCell in a temporary folder of its own
       and moves its GDS into place whole.
     - records/layout_builds.txt: 10 builds of the four layouts, two at a
       time in two clean clones, all passed.
   * - P2
     - moderate
     - ``make check`` stopped at the first configuration that failed, so
       CI printed no verdict for the rest.
     - As L5.
     - .ci/run prints every configuration's verdict.
   * - P3
     - minor
     - ``make typ`` printed one line of Vce and base-collector figures cut
       at "and 46 more", with neither the levels nor the RLM.
     - ``make typ`` reads the pam4 run's own logs and prints the four
       levels, the RLM, the symbol errors, the inner eye and the power.
     - tests/typ.test; ``make typ``.
   * - P4
     - serious
     - Slow transistors at 3.465 V, 85 C: split tails at 1.51 V as the
       supply ramp ends, tail reference and buffer sinks still off.
     - Tail reference decoupled to vcc; buffer reference kicked by an nmos
       diode.
     - Row vce_slow_top.
   * - E1
     - moderate
     - The first drawn input buffer put 13.8 fF between ef_p and ef_n, which
       counts twice in the differential load: 61.2 GHz at tt against
       69.3 GHz on its schematic.
     - Narrower ef buses 1.8 um apart and bottom plates reached through
       fingers: 4.6 fF between them, 63.2 GHz.
     - ``ac.bw_ghz`` at every corner in signoff/inbuf.toml and
       signoff/lenmux.toml.
   * - E2
     - moderate
     - The drawn output driver's base buses (about 46 fF) and the bypass
       bottom plates on ef (38 fF) cost 14 GHz at tt (55.2 against
       69.3 GHz), and with the driver and buffers drawn the bandwidth at
       slow_hot is 37.4 GHz, below the 45 GHz stretch row.
     - Base buses narrowed and set apart, ef reached through fingers; the
       rest is set by sixteen pair instances a side and the bypass area.
       The locked 32 GHz row holds; the stretch miss is listed.
     - ``ac.bw_ghz`` at every corner in signoff/outdrv.toml and
       signoff/lenmux.toml.
   * - E3
     - serious
     - The drawn blocks' coupling capacitors made the sparse solver's
       factors ten times slower, so the pam4 bench took 10.5 instead of 3.5
       minutes at tt and the check would run far past its aim.
     - KLU in the pam4, ef and model decks and in the trim, with the same
       figures; its singular-matrix warning on an operating point's first
       Newton pass no longer counts as a failure.
     - tests/trim.test (failure-1 to failure-3); .ci/run wall time in the
       design notes.
   * - E4
     - serious
     - With the drawn clock amplifier extracted in the macro, its followers
       peak by 8.6 dB under supply excitation and by 3.1 dB with the clock
       driven (ef_peaking, 1 dB), and stage 2's follower ripples by 1.35 mV
       (ef_ripple, 1 mV) at tt. The stage 1 tail cascode's straps put
       40.6 fF between tail1 and tail1_c.
     - Not fixed yet: the macro's configuration takes the amplifier's
       schematic, and signoff/clkamp.toml signs off the drawn amplifier on
       its RLM row. The strap coupling must fall below a fifth.
     - Pending: row clkamp_macro in signoff/pending; ``ef.peaking_db`` and
       ``ef.ripple_mv`` once the macro takes the amplifier extracted.
