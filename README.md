# lenmux

lenmux is a 2:1 analog multiplexer hard macro in IHP SG13G2 for the electrical transmitter of an optical link. It time-interleaves two 28 GS/s PAM4 DAC outputs into one 56 GBd PAM4 stream for a 100 ohm differential modulator driver, from one supply of 3.135 to 3.465 V at -5 to 85 C. The data path is linear from the input pins to the load, and only the clock path limits.

The selector is a linearized Gilbert selector: one emitter-degenerated Gilbert cell per input, outputs in parallel into cascodes and rppd loads, and the inactive cell's current steered to a replica dummy path. Such a selector's four-high stack normally runs from two negative rails. lenmux fits it onto one 3.3 V rail by a level plan in which every level is referred to VCC by whole V_BE drops and by rppd drops that carry mirrored currents, so each HBT's collector-emitter voltage is set by resistor drops alone and stays below 1.5 V. Current sources that sit high hand the rest of the rail to an sg13_hv NMOS cascode.

```
 ina_p/n --> inbuf --+
                     +--> core --> outdrv --> out_p/n --> 100 ohm load
 inb_p/n --> inbuf --+     ^
                           | clock to the quads
 ck_p/n  --> clkamp -------+
              ^ dcc[4:0]      ofsa[4:0], ofsb[4:0] --> idac --> core tails
 iref    --> bias --> every block
```

## Results

RESULTS_TABLE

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

`make typ` runs the pam4 bench at the typical corner and prints the four output levels and the RLM. `make trim CORNER=tt TEMP=27 SEED=1` runs production trim on the transistor netlist and prints both codes and the residuals before and after trim. `make offsets` and `make phase` write the records of untrimmed offsets and of the clock-to-data phase window under records/.

`make check` is the test command: it runs the tests of the project's measurement and search code (`make test`) and then `signoff run` on every configuration in signoff/. The project needs `signoff`, the sign-off command installed on the machine, together with ngspice 45, Tcl 8.6 and the IHP SG13G2 PDK under `$PDK_ROOT`. The last line of `signoff run` is the verdict, and only SIGNOFF PASS is signed off. Rows that are not met yet, and parts of the specification that are not built yet, are listed in signoff/pending.

## Files

| Folder | Holds |
|---|---|
| cells/ | one subcircuit a file, and the top netlist lenmux.spice |
| benches/ | the ngspice decks of the benches in signoff/lenmux.toml |
| tools/ | Tcl: pattern generator, readers of bench output, trim search, probe lists |
| tests/ | tcltest files, with their inputs in tests/cases/ and the planted faults in tests/faults/ |
| signoff/ | the configuration, the locked limits and the pending list |
| doc/ | design review and design notes |
| records/ | records of the longer make targets |
