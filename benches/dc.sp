lenmux static transfer and headroom
.include ../cells/lenmux.spice

vcc vcc 0 {vdd}
iref 0 iref 100u
vcode_hi code_hi 0 {vdd}
xdut vcc 0 ina_p ina_n inb_p inb_n ck_p ck_n out_p out_n iref
+ 0 0 0 0 code_hi 0 0 0 0 code_hi 0 0 0 0 code_hi lenmux

* differential source voltage of each input, split about its common mode
vsweep_a sweep_a 0 0
vsweep_b sweep_b 0 0
bsrc_a_p src_a_p 0 v = v(vcc) - 0.4 + v(sweep_a) / 2
bsrc_a_n src_a_n 0 v = v(vcc) - 0.4 - v(sweep_a) / 2
bsrc_b_p src_b_p 0 v = v(vcc) - 0.4 + v(sweep_b) / 2
bsrc_b_n src_b_n 0 v = v(vcc) - 0.4 - v(sweep_b) / 2
rs_a_p src_a_p ina_p 50
rs_a_n src_a_n ina_n 50
rs_b_p src_b_p inb_p 50
rs_b_n src_b_n inb_n 50

vcm_ck cm_ck vcc -0.4
vsrc_ck_p src_ck_p cm_ck 0.2
vsrc_ck_n src_ck_n cm_ck -0.2
rs_ck_p src_ck_p ck_p 50
rs_ck_n src_ck_n ck_n 50

rload out_p out_n 100
.options klu rshunt=1e12

.control
set num_threads=1

* transfer of each path, its clock static
echo "state: a swept"
dc vsweep_a -1.2 1.2 0.01
let pins = v(ina_p) - v(ina_n)
let output = v(out_p) - v(out_n)
wrdata dc_a.txt pins output
.endc
.include ../build/probes/vce_max.inc

.control
echo "state: b swept"
alter vsrc_ck_p dc=-0.2
alter vsrc_ck_n dc=0.2
dc vsweep_b -1.2 1.2 0.01
let pins = v(inb_p) - v(inb_n)
let output = v(out_p) - v(out_n)
wrdata dc_b.txt pins output
.endc
.include ../build/probes/vce_max.inc

.control
echo "state: b selected"
op
.endc
.include ../build/probes/vce_classes.inc
.include ../build/probes/vbc_classes.inc
.include ../build/probes/vce_max.inc

.control
echo "state: a selected"
alter vsrc_ck_p dc=0.2
alter vsrc_ck_n dc=-0.2
op
.endc
.include ../build/probes/vce_classes.inc
.include ../build/probes/vbc_classes.inc
.include ../build/probes/vce_max.inc

.control
echo "state: clock balanced"
alter vsrc_ck_p dc=0
alter vsrc_ck_n dc=0
op
.endc
.include ../build/probes/vce_classes.inc
.include ../build/probes/vbc_classes.inc
.include ../build/probes/vce_max.inc

.control
* data and clock sources disconnected
echo "state: inputs undriven"
alter rs_a_p 1e12
alter rs_a_n 1e12
alter rs_b_p 1e12
alter rs_b_n 1e12
alter rs_ck_p 1e12
alter rs_ck_n 1e12
op
.endc
.include ../build/probes/vce_classes.inc
.include ../build/probes/vbc_classes.inc
.include ../build/probes/vce_max.inc
.end
