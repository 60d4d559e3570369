* block runs for the model's parameters; the command bench includes the
* models, the cells, the top netlist and the code pins ahead of this

vcc vcc 0 {vdd}
iref 0 iref 100u
xdut vcc 0 ina_p ina_n inb_p inb_n ck_p ck_n out_p out_n iref
+ ofsa0 ofsa1 ofsa2 ofsa3 ofsa4 ofsb0 ofsb1 ofsb2 ofsb3 ofsb4 dcc0 dcc1 dcc2 dcc3 dcc4 lenmux

* data: each source's differential voltage is 0.4 V times its drive, which is
* a level for ac and dc runs plus a step for the tail run
.param step_a=0
vlevel_a level_a 0 dc 0 ac 0
vlevel_b level_b 0 dc 0 ac 0
vstep_a drive_a level_a pwl(0 0 95p 0 105p {step_a})
vstep_b drive_b level_b 0
bsrc_a_p src_a_p 0 v = v(vcc) - 0.4 + 0.2 * v(drive_a)
bsrc_a_n src_a_n 0 v = v(vcc) - 0.4 - 0.2 * v(drive_a)
bsrc_b_p src_b_p 0 v = v(vcc) - 0.4 + 0.2 * v(drive_b)
bsrc_b_n src_b_n 0 v = v(vcc) - 0.4 - 0.2 * v(drive_b)
rs_a_p src_a_p ina_p 50
rs_a_n src_a_n ina_n 50
rs_b_p src_b_p inb_p 50
rs_b_n src_b_n inb_n 50

* clock: static at the sign of vstatic, or running from its crossing when
* vrun is 1, first edge falling at 60 ps as in the pam4 bench
.param period={1/28e9}
vstatic static 0 1
vrun run 0 0
vclock clock 0 pulse(1 -1 55p 10p 10p {period/2-10p} {period})
vclock_gate clock_gate 0 pwl(0 0 55p 0 65p 1)
bsrc_ck_p src_ck_p 0 v = v(vcc) - 0.4 + 0.2 * (v(static) * (1 - v(run)) + v(run) * v(clock) * v(clock_gate))
bsrc_ck_n src_ck_n 0 v = v(vcc) - 0.4 - 0.2 * (v(static) * (1 - v(run)) + v(run) * v(clock) * v(clock_gate))
rs_ck_p src_ck_p ck_p 50
rs_ck_n src_ck_n ck_n 50

rload out_p out_n 100
cload_p out_p 0 30f
cload_n out_n 0 30f

.option method=gear
.options klu rshunt=1e12
.save v(src_a_p) v(src_a_n) v(src_b_p) v(src_b_n) v(ina_p) v(ina_n) v(inb_p) v(inb_n)
+ v(src_ck_p) v(src_ck_n) v(xdut.core_p) v(xdut.core_n) v(out_p) v(out_n)

.control
set num_threads=1

* small-signal response of each path, its clock static
alter vstatic dc=1
alter vlevel_a acmag=1
ac dec 20 100e6 200e9
let source = v(src_a_p) - v(src_a_n)
let core = (v(xdut.core_p) - v(xdut.core_n)) / source
let driver = (v(out_p) - v(out_n)) / (v(xdut.core_p) - v(xdut.core_n))
let ratio = (v(ina_p) - v(ina_n)) / source
let core_re = real(core)
let core_im = imag(core)
let driver_re = real(driver)
let driver_im = imag(driver)
let ratio_re = real(ratio)
let ratio_im = imag(ratio)
wrdata ac_a core_re core_im driver_re driver_im ratio_re ratio_im

alter vstatic dc=-1
alter vlevel_a acmag=0
alter vlevel_b acmag=1
ac dec 20 100e6 200e9
let source = v(src_b_p) - v(src_b_n)
let core = (v(xdut.core_p) - v(xdut.core_n)) / source
let driver = (v(out_p) - v(out_n)) / (v(xdut.core_p) - v(xdut.core_n))
let ratio = (v(inb_p) - v(inb_n)) / source
let core_re = real(core)
let core_im = imag(core)
let driver_re = real(driver)
let driver_im = imag(driver)
let ratio_re = real(ratio)
let ratio_im = imag(ratio)
wrdata ac_b core_re core_im driver_re driver_im ratio_re ratio_im
alter vlevel_b acmag=0

* static transfer of each path
alter vstatic dc=1
dc vlevel_a -1.5 1.5 0.02
let pins = v(ina_p) - v(ina_n)
let core = v(xdut.core_p) - v(xdut.core_n)
let output = v(out_p) - v(out_n)
wrdata dc_a pins core output

alter vstatic dc=-1
dc vlevel_b -1.5 1.5 0.02
let pins = v(inb_p) - v(inb_n)
let core = v(xdut.core_p) - v(xdut.core_n)
let output = v(out_p) - v(out_n)
wrdata dc_b pins core output

* selection: full scale of opposite sign, then both high and both low for
* the glitch, the clock running from an operating point at its crossing
alter vstatic dc=0
alter vrun dc=1
alter vlevel_a dc=1
alter vlevel_b dc=-1
tran 0.25p 420p 0 0.5p
let clock = v(src_ck_p) - v(src_ck_n)
let core = v(xdut.core_p) - v(xdut.core_n)
let output = v(out_p) - v(out_n)
wrdata tran_select clock core output

alter vlevel_b dc=1
tran 0.25p 420p 0 0.5p
let core = v(xdut.core_p) - v(xdut.core_n)
wrdata tran_high core

alter vlevel_a dc=-1
alter vlevel_b dc=-1
tran 0.25p 420p 0 0.5p
let core = v(xdut.core_p) - v(xdut.core_n)
wrdata tran_low core
.endc

.control
* self-heating tail: path a steps from full-scale low to high with the clock
* static, and the output is followed for 40 ns
* the clock's period goes out to 1 s, since its pulse corners would
* otherwise hold the time step near 20 ps for the whole run
alterparam step_a=2
alterparam period=1
reset
alter vstatic dc=1
alter vrun dc=0
alter vlevel_a dc=-1
alter vlevel_b dc=-1
tran 5p 40n 0 200p
let output = v(out_p) - v(out_n)
wrdata tran_step output
.endc
