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

Every figure below is from the .ci/run of revision 82787bc on a clean clone on 2026-12-20 (`signoff run signoff/lenmux.toml`, SIGNOFF OPEN with only the model's level and eye rows open, and all three planted faults caught), worst case at each corner. In every bench the selector core is extracted from its layout with its wiring capacitance (457 fF; wire resistance is not extracted) and the other blocks are schematics with estimated wire loads, so each figure is marked "core extracted". Bandwidth and feedthrough, which the specification measures on the extracted core, give the same worst figures and ranges in `signoff run signoff/core.toml` of that run, which also passed DRC and LVS of the drawn core. Trim rows are the worst of five fixed mismatch seeds. The corners are in the locked limits: tt (3.3 V, 27 C), slow_cold (ss, 3.135 V, -5 C), slow_hot (ss, 3.135 V, 85 C) and fast_hot (ff, 3.465 V, 85 C).

| Row | Limit | tt | slow_cold | slow_hot | fast_hot | Bench | Netlist |
|---|---|---|---|---|---|---|---|
| Bandwidth, pins to loaded output (GHz) | at least 32 | 69.3 | 64.3 | 48.5 | 69.1 | ac | core extracted |
| Gain at 1 GHz (dB) | at least 0 | 4.47 | 4.14 | 3.21 | 4.51 | ac | core extracted |
| Static deviation over 600 mVppd (%) | at most 4 | 0.24 | 0.20 | 0.31 | 0.30 | dc | core extracted |
| Inactive-input feedthrough at 28 GHz (dB) | at most -30 | -46.4 | -45.6 | -44.6 | -46.7 | ac | core extracted |
| RLM at 56 GBd | at least 0.92 | 0.989 | 0.993 | 0.983 | 0.986 | pam4 | core extracted |
| Symbol errors at 56 GBd | 0 | 0 | 0 | 0 | 0 | pam4 | core extracted |
| Offset after trim (mV) | at most 3 | 1.34 | 1.58 | 1.13 | 1.57 | trim | core extracted |
| Duty error after trim (% of the period) | at most 1 | 0.19 | 0.43 | 0.24 | 0.29 | trim | core extracted |
| Power while interleaving (mW) | at most 580 at tt | 409 | | | | pam4 | core extracted |
| Largest Vce from power-up on (V) | at most 1.5 | 1.35 | 1.33 | 1.34 | 1.43 | pam4 | core extracted |
| Largest Vce, static and undriven states (V) | at most 1.5 | 1.40 | 1.44 | 1.37 | 1.42 | dc | core extracted |
| Emitter-follower peaking (dB) | at most 1 | 0.55 | 0.60 | 0.49 | 0.45 | ef | core extracted |
| Emitter-follower ripple after a step (mV) | at most 1 | 0.63 | 0.67 | 0.52 | 0.51 | ef | core extracted |
| RLM over 160 symbols at 56 GBd (project row) | at least 0.92 | 0.974 | 0.984 | 0.981 | 0.970 | pam4_160 | core extracted |
| Stretch: bandwidth (GHz) | at least 45 | 69.3 | 64.3 | 48.5 | 69.1 | ac | core extracted |
| Stretch: RLM at 64 GBd | at least 0.97 | 0.990 | 0.989 | 0.965, missed | 0.987 | pam4_64 | core extracted |
| Model against transistors, RLM difference | at most 0.02 | 0.0034 | 0.0052 | 0.0034 | 0.0023 | model | model and core extracted |
| Model against transistors, largest level difference (mV, project row) | at most 4 | 2.48 | 2.85 | 7.38, missed | 4.55, missed | model | model and core extracted |
| Model against transistors, inner eye difference (mV, project row) | at most 10 | 14.5, missed | 3.90 | 4.02 | 21.8, missed | model | model and core extracted |
| Model's gain at 1 GHz (dB, project row) | at least 0 | 4.49 | 4.25 | 3.35 | 4.44 | model_fit | model |

The stretch RLM at 64 GBd, 0.981 at slow_hot at revision 7580256, is missed there now: 0.965 with the core extracted and 0.968 with the core's schematic (one pam4_64 run at slow_hot on revision beb3b3b), so the layout costs little of it. A stretch row gates nothing; the miss, three attempts at it and the timing runs are in the design notes, and the row is listed in signoff/pending. One variant of the third attempt, less bypass in the output driver, met it by 0.0002 in a single run and was not adopted, because it moves the settling at every corner. The crossed corners, the 200-seed offset record, the drift of trimmed parts over temperature and the phase window are in records/ and in the design notes.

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

`make typ` runs the pam4 bench at the typical corner (48 symbols a path, about 4 minutes) and prints the four output levels, the RLM, the symbol errors, the inner eye and the supply power. `make trim CORNER=tt TEMP=27 SEED=1` runs production trim on the macro with the drawn blocks extracted and prints both codes and the residuals before and after trim.

`make model` builds the real-number model (model/lenmux.sv and its testbench) with Verilator. `make eye CORNER=tt TEMP=27 SEED=1` trims the part of that mismatch seed at that corner and temperature, takes the model's parameters from block runs with the trimmed codes, runs a PRBS13 pattern of 8,192 symbols a path through the model, prints the eye heights, the middle eye's width and the RLM, and writes records/eye_CORNER_TEMP_SEED.txt and doc/lenmux_eye_CORNER_TEMP_SEED.png. `make plots` remakes the datasheet's curves from the transistors (gnuplot, which it installs if missing).

`make layout` draws the four drawn blocks with Magic (build/layout/lenmux_core.gds, lenmux_outdrv.gds, lenmux_inbuf.gds and lenmux_clkamp.gds), `make extract` extracts them as signoff does, `make pex` runs each block extracted against its schematic at one corner (`CORNER=tt`) in the block's own configuration and prints bandwidth and feedthrough of both paths (the ac bench) or the RLM and inner eye (the clock amplifier's pam4 bench), and `make layout-png` remakes the pictures doc/lenmux_BLOCK_layout.png.

The records under records/ come from longer targets, run outside CI: `make offsets SAMPLES=200` (untrimmed offsets over mismatch seeds), `make drift` (20 parts trimmed at 27 C with their codes held at -5 and 85 C), `make crossings` (the shortest benches at the crossed corners that the specification's ranges allow) and `make phase` (the clock-to-data phase window, stepped out until symbol errors appear on both sides, at most `STEPS=6` steps of 2.5 ps a side). `JOBS=N` runs the seeds, crossings or skews N at a time, one ngspice thread each.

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
