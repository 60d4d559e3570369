# lenmux

lenmux is a 2:1 analog multiplexer hard macro in IHP SG13G2 for the electrical transmitter of an optical link. It time-interleaves two 28 GS/s PAM4 DAC outputs into one 56 GBd PAM4 stream for a 100 ohm differential modulator driver, from one supply of 3.135 to 3.465 V at -5 to 85 C. The data path is linear from the input pins to the load, and only the clock path limits.

The selector is a linearized Gilbert selector: one emitter-degenerated Gilbert cell per input, outputs in parallel into cascodes and rppd loads, and the inactive cell's current steered to a replica dummy path. Such a selector's four-high stack normally runs from two negative rails. lenmux fits it onto one 3.3 V rail by a level plan in which every level is referred to VCC by whole V_BE drops and by rppd drops that carry mirrored currents, so each HBT's collector-emitter voltage is set by resistor drops alone and stays below 1.5 V. Current sources that sit high hand the rest of the rail to an sg13_hv NMOS cascode.

```
 ina_p/n --> inbuf [drawn] --+
                             +--> core [drawn] --> outdrv [drawn] --> out_p/n --> 100 ohm load
 inb_p/n --> inbuf [drawn] --+     ^       ^
                                   |       +-- core_bias (tail mirror, cascode gate chain, cascode-base string)
 ck_p/n  --> clkamp [drawn] -------+ clock to the quads
              ^ dcc[4:0]      ofsa[4:0], ofsb[4:0] --> idac --> core split tails
 iref    --> bias --> every block
```

The datasheet, doc/datasheet.rst, gives the ports, operating conditions and characteristics over the corners, each figure marked as coming from the extraction or the model. The whole signal path and the clock path are drawn by hand: the selector core (both Gilbert cells, quads, output and dummy cascodes and loads, and the tail reference), the output driver, the input buffer and the clock amplifier each have a Magic script in layout/ and are extracted with their wiring capacitance. Every bench of the macro simulates the core, the output driver and both input buffers extracted. The clock amplifier is signed off extracted in its own configuration, but the macro's benches still take its schematic, because extracted its emitter followers miss the peaking and ripple rows (listed in signoff/pending, with the analysis in the design notes). The bias, the core's bias and the three trim DACs are schematics with estimated wire loads, and the wires between blocks carry estimated loads in the top netlist.

## Results

Every figure below is from the .ci/run of revision b4ed18f on a clean clone on 2026-12-21, worst case at each corner. That run took 34 min 37 s and 222 CPU-minutes on 8 cores and ended with `signoff run signoff/lenmux.toml` SIGNOFF OPEN, only the model's level and eye rows open and all three planted faults caught, and with SIGNOFF PASS for signoff/core.toml, signoff/outdrv.toml, signoff/inbuf.toml and signoff/clkamp.toml, each with zero DRC errors, an LVS match and its locked rows at the four corners. In the macro's benches the selector core, the output driver and both input buffers are extracted from their layouts with their wiring capacitance (457, 987 and 447 fF; wire resistance is not extracted), and the clock amplifier, the bias and the trim DACs are schematics. The row marked signoff/clkamp.toml is the pam4 bench of the clock amplifier's own configuration, which takes all four drawn blocks extracted (the amplifier's wiring is 1,852 fF). Trim rows are the worst of five fixed mismatch seeds. The corners are in the locked limits: tt (3.3 V, 27 C), slow_cold (ss, 3.135 V, -5 C), slow_hot (ss, 3.135 V, 85 C) and fast_hot (ff, 3.465 V, 85 C). The project row on the largest Vce with slow transistors at 3.465 V runs the pam4 bench at slow_cold and slow_hot with the supply at the top of its range.

| Row | Limit | tt | slow_cold | slow_hot | fast_hot | Bench |
|---|---|---|---|---|---|---|
| Bandwidth, pins to loaded output (GHz) | at least 32 | 51.7 | 49.0 | 37.4 | 50.3 | ac |
| Gain at 1 GHz (dB) | at least 0 | 4.39 | 4.05 | 3.13 | 4.44 | ac |
| Static deviation over 600 mVppd (%) | at most 4 | 0.24 | 0.20 | 0.30 | 0.30 | dc |
| Inactive-input feedthrough at 28 GHz (dB) | at most -30 | -46.4 | -45.6 | -44.6 | -46.7 | ac |
| RLM at 56 GBd | at least 0.92 | 0.986 | 0.978 | 0.954 | 0.985 | pam4 |
| RLM at 56 GBd, clock amplifier extracted too (signoff/clkamp.toml) | at least 0.92 | 0.986 | 0.978 | 0.954 | 0.985 | pam4 |
| Symbol errors at 56 GBd | 0 | 0 | 0 | 0 | 0 | pam4 |
| Offset after trim (mV) | at most 3 | 1.61 | 1.55 | 1.22 | 1.56 | trim |
| Duty error after trim (% of the period) | at most 1 | 0.30 | 0.26 | 0.24 | 0.33 | trim |
| Power while interleaving (mW) | at most 580 at tt | 409 |  |  |  | pam4 |
| Largest Vce from power-up on (V) | at most 1.5 | 1.29 | 1.33 | 1.24 | 1.35 | pam4 |
| Largest Vce from power-up on, slow transistors at 3.465 V (V, project row) | at most 1.5 |  | 1.34 | 1.25 |  | pam4 |
| Largest Vce, static and undriven states (V) | at most 1.5 | 1.40 | 1.44 | 1.37 | 1.42 | dc |
| Emitter-follower peaking (dB) | at most 1 | 0.42 | 0.47 | 0.34 | 0.31 | ef |
| Emitter-follower ripple after a step (mV) | at most 1 | 0.62 | 0.67 | 0.52 | 0.51 | ef |
| RLM over 160 symbols at 56 GBd (project row) | at least 0.92 | 0.978 | 0.982 | 0.974 | 0.974 | pam4_160 |
| Stretch: bandwidth (GHz) | at least 45 | 51.7 | 49.0 | 37.4, missed | 50.3 | ac |
| Stretch: RLM at 64 GBd | at least 0.97 | 0.971 | 0.953, missed | 0.927, missed | 0.980 | pam4_64 |
| Model against transistors, RLM difference | at most 0.02 | 0.0059 | 0.0054 | 0.0024 | 0.0032 | model |
| Model against transistors, largest level difference (mV, project row) | at most 4 | 2.13 | 2.14 | 9.35, missed | 3.84 | model |
| Model against transistors, inner eye difference (mV, project row) | at most 10 | 22.7, missed | 0.1 | 1.4 | 27.6, missed | model |
| Model's gain at 1 GHz (dB, project row) | at least 0 | 4.37 | 4.13 | 3.18 | 4.31 | model_fit |

Both stretch rows are missed at slow_hot, and the RLM at 64 GBd at slow_cold too. The drawn output driver and input buffers cost bandwidth (48.5 GHz at slow_hot with the core alone drawn) and settling at the slow corners. A stretch row gates nothing, and both are measured, not tuned for, and listed in signoff/pending. The model's level and eye rows are listed there too, and so is the clock amplifier's place in the macro's benches: extracted, its emitter followers peak by up to 8.6 dB under supply excitation at tt. The design notes give the analysis, and the crossed corners, the offset, drift and phase records in records/ come from revisions with the core alone drawn.

## Ports

| Pin | Direction | Level and function |
|---|---|---|
| vcc, vee | supply | 3.135 to 3.465 V, ground |
| ina_p, ina_n | in | path A data, DC-coupled, common mode VCC - 0.40 V, 400 mVppd differential full scale; 100 ohm termination |
| inb_p, inb_n | in | path B data, as path A, sampled half a DAC symbol after A |
| ck_p, ck_n | in | 28 GHz clock, DC-coupled, common mode VCC - 0.40 V, 200 to 800 mVppd; ck_p high selects A |
| out_p, out_n | out | 600 mVppd at full scale into 100 ohm differential, 50 ohm back-terminated to VCC, common mode about VCC - 0.85 V; non-inverting |
| iref | in | 100 uA reference current into the pin |
| ofsa[4:0], ofsb[4:0] | in | offset trim codes, CMOS levels to VCC, offset binary (code 16 is nearest zero) |
| dcc[4:0] | in | duty trim code, as the offset codes |

The full iref must flow for at least 4 ns before VCC rises through 1.5 V and must keep flowing until VCC has fallen below 1.5 V, because every level inside the macro is set by mirrored currents. Each termination's centre tap is held at VCC - 0.40 V through about 1 kohm, so undriven inputs are safe.

## Use

`make typ` runs the pam4 bench at the typical corner (48 symbols a path, about 4 minutes) and prints the four output levels, the RLM, the symbol errors, the inner eye and the supply power. `make trim CORNER=tt TEMP=27 SEED=1` runs production trim on the macro, with the blocks that the macro's configuration takes extracted (core, output driver and input buffers), and prints both codes and the residuals before and after trim.

`make model` builds the real-number model (model/lenmux.sv and its testbench) with Verilator. `make eye CORNER=tt TEMP=27 SEED=1` trims the part of that mismatch seed at that corner and temperature, takes the model's parameters from block runs with the trimmed codes, runs a PRBS13 pattern of 8,192 symbols a path through the model, prints the eye heights, the middle eye's width and the RLM, and writes records/eye_CORNER_TEMP_SEED.txt and doc/lenmux_eye_CORNER_TEMP_SEED.png. `make plots` remakes the datasheet's curves from the transistors (gnuplot, which it installs if missing).

`make layout` draws the four drawn blocks with Magic (build/layout/lenmux_core.gds, lenmux_outdrv.gds, lenmux_inbuf.gds and lenmux_clkamp.gds), `make extract` extracts them as signoff does, `make pex` runs each block extracted against its schematic at one corner (`CORNER=tt`) in the block's own configuration and prints bandwidth and feedthrough of both paths (the ac bench) or the RLM and inner eye (the clock amplifier's pam4 bench), and `make layout-png` remakes the pictures doc/lenmux_BLOCK_layout.png.

records/layout_builds.txt holds ten builds of the four layouts, two at a time in two clean clones. The other records under records/ come from longer targets, run outside CI: `make offsets SAMPLES=200` (untrimmed offsets over mismatch seeds), `make drift` (20 parts trimmed at 27 C with their codes held at -5 and 85 C), `make crossings` (the shortest benches at the crossed corners that the specification's ranges allow) and `make phase` (the clock-to-data phase window, stepped out until symbol errors appear on both sides, at most `STEPS=6` steps of 2.5 ps a side). `JOBS=N` runs the seeds, crossings or skews N at a time, one ngspice thread each.

`make check` is the test command: it runs the tests of the project's measurement and search code (`make test`) and then `signoff run` on every configuration in signoff/: the macro's (signoff/lenmux.toml) on seven cores, beside the four drawn blocks' own (core, outdrv, inbuf, clkamp), which run one after another on the eighth. It prints every configuration's report and verdict and fails if any configuration fails. The project needs `signoff`, the sign-off command installed on the machine, together with ngspice 45, Verilator 5, Tcl 8.6 and the IHP SG13G2 PDK under `$PDK_ROOT`. The last line of `signoff run` is the verdict, and only SIGNOFF PASS is signed off. Rows that are not met yet, and parts of the specification that are not built yet, are listed in signoff/pending.

## Files

| Folder | Holds |
|---|---|
| cells/ | one subcircuit a file, and the top netlist lenmux.spice |
| benches/ | the ngspice decks of the benches in signoff/lenmux.toml |
| model/ | the real-number model of the macro and its testbench (SystemVerilog, Verilator) |
| tools/ | Tcl: pattern generators, readers of bench output, trim search, the model's block fits and bench, probe lists, plots |
| tests/ | tcltest files, with their inputs in tests/cases/ and the planted faults in tests/faults/ |
| signoff/ | the configuration, the locked limits and the pending list |
| layout/ | one Magic script a drawn block, the procedures that they share, the script that runs one of the kit's PCells, and the generator of the layout pictures |
| doc/ | datasheet, design review, design notes, and the datasheet's pictures |
| records/ | records of the longer make targets |
