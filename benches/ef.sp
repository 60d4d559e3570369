lenmux emitter-follower stability
.include ../cells/lenmux.spice
.include ../build/probes/ef_save.inc
.include ../build/probes/vce_save.inc

.param step_at=200p

vcc vcc 0 dc {vdd} ac 0
iref 0 iref 100u
vcode_hi code_hi 0 {vdd}
xdut vcc 0 ina_p ina_n inb_p inb_n ck_p ck_n out_p out_n iref
+ 0 0 0 0 code_hi 0 0 0 0 code_hi 0 0 0 0 code_hi lenmux

* every input a differential ac source, and a 50 mV step at step_at
vstep step 0 pwl(0 0 {step_at} 0 {step_at+10p} 0.05)
vcm_a cm_a vcc -0.4
vsrc_a_p src_a_p cm_a dc 0 ac 0
vsrc_a_n src_a_n cm_a dc 0 ac 0 180
bstep_a_p step_a_p src_a_p v = v(step) / 2
bstep_a_n step_a_n src_a_n v = -v(step) / 2
rs_a_p step_a_p ina_p 50
rs_a_n step_a_n ina_n 50
vcm_b cm_b vcc -0.4
vsrc_b_p src_b_p cm_b dc 0 ac 0
vsrc_b_n src_b_n cm_b dc 0 ac 0 180
bstep_b_p step_b_p src_b_p v = v(step) / 2
bstep_b_n step_b_n src_b_n v = -v(step) / 2
rs_b_p step_b_p inb_p 50
rs_b_n step_b_n inb_n 50
vcm_ck cm_ck vcc -0.4
vsrc_ck_p src_ck_p cm_ck dc 0 ac 0
vsrc_ck_n src_ck_n cm_ck dc 0 ac 0 180
bstep_ck_p step_ck_p src_ck_p v = v(step) / 2
bstep_ck_n step_ck_n src_ck_n v = -v(step) / 2
rs_ck_p step_ck_p ck_p 50
rs_ck_n step_ck_n ck_n 50

rload out_p out_n 100
cload_p out_p 0 30f
cload_n out_n 0 30f

vparam_step param_step 0 {step_at}
.save v(param_step)
.options klu rshunt=1e12

.control
set num_threads=1

* a 50 mV step on every input, with the clock balanced and then static
* each way, and a quiet window after it
op
let step_at = v(param_step)
let ef_from = step_at + 500p
let ef_to = step_at + 1n
set ef_from = "$&ef_from"
set ef_to = "$&ef_to"
tran 0.5p $ef_to 0 2p
let ef_from = $ef_from
let ef_to = $ef_to
.endc
.include ../build/probes/ef_ripple.inc
.include ../build/probes/vce_max.inc
.control
alter vsrc_ck_p dc=0.2
alter vsrc_ck_n dc=-0.2
tran 0.5p $ef_to 0 2p
let ef_from = $ef_from
let ef_to = $ef_to
.endc
.include ../build/probes/ef_ripple.inc
.include ../build/probes/vce_max.inc
.control
alter vsrc_ck_p dc=-0.2
alter vsrc_ck_n dc=0.2
tran 0.5p $ef_to 0 2p
let ef_from = $ef_from
let ef_to = $ef_to
.endc
.include ../build/probes/ef_ripple.inc
.include ../build/probes/vce_max.inc

.control
alter vsrc_ck_p dc=0
alter vsrc_ck_n dc=0
* clock balanced: differential on the clock, then on the data, then
* common mode through the supply
alter vsrc_ck_p acmag=0.5
alter vsrc_ck_n acmag=0.5
ac dec 20 100e6 400e9
.endc
.include ../build/probes/ef_peaking.inc
.control
alter vsrc_ck_p acmag=0
alter vsrc_ck_n acmag=0
alter vsrc_a_p acmag=0.5
alter vsrc_a_n acmag=0.5
alter vsrc_b_p acmag=0.5
alter vsrc_b_n acmag=0.5
ac dec 20 100e6 400e9
.endc
.include ../build/probes/ef_peaking.inc
.control
alter vsrc_a_p acmag=0
alter vsrc_a_n acmag=0
alter vsrc_b_p acmag=0
alter vsrc_b_n acmag=0
alter vcc acmag=1
ac dec 20 100e6 400e9
.endc
.include ../build/probes/ef_peaking.inc

.control
* clock static each way: common mode through the supply, then the data
alter vsrc_ck_p dc=0.2
alter vsrc_ck_n dc=-0.2
ac dec 20 100e6 400e9
.endc
.include ../build/probes/ef_peaking.inc
.control
alter vcc acmag=0
alter vsrc_a_p acmag=0.5
alter vsrc_a_n acmag=0.5
alter vsrc_b_p acmag=0.5
alter vsrc_b_n acmag=0.5
ac dec 20 100e6 400e9
.endc
.include ../build/probes/ef_peaking.inc
.control
alter vsrc_ck_p dc=-0.2
alter vsrc_ck_n dc=0.2
ac dec 20 100e6 400e9
.endc
.include ../build/probes/ef_peaking.inc
.control
alter vsrc_a_p acmag=0
alter vsrc_a_n acmag=0
alter vsrc_b_p acmag=0
alter vsrc_b_n acmag=0
alter vcc acmag=1
ac dec 20 100e6 400e9
.endc
.include ../build/probes/ef_peaking.inc
.include ../build/probes/ef_check.inc
.end
