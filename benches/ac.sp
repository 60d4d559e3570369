lenmux small-signal response
.include cells.inc

vcc vcc 0 {vdd}
iref 0 iref 100u
vcode_hi code_hi 0 {vdd}
xdut vcc 0 ina_p ina_n inb_p inb_n ck_p ck_n out_p out_n iref
+ 0 0 0 0 code_hi 0 0 0 0 code_hi 0 0 0 0 code_hi lenmux

* data inputs at zero, each a differential ac source of 1 V through 50 ohm
vcm_a cm_a vcc -0.4
vsrc_a_p src_a_p cm_a dc 0 ac 0.5
vsrc_a_n src_a_n cm_a dc 0 ac 0.5 180
rs_a_p src_a_p ina_p 50
rs_a_n src_a_n ina_n 50
vcm_b cm_b vcc -0.4
vsrc_b_p src_b_p cm_b dc 0 ac 0
vsrc_b_n src_b_n cm_b dc 0 ac 0 180
rs_b_p src_b_p inb_p 50
rs_b_n src_b_n inb_n 50

* clock static, 0.4 V between the sources
vcm_ck cm_ck vcc -0.4
vsrc_ck_p src_ck_p cm_ck 0.2
vsrc_ck_n src_ck_n cm_ck -0.2
rs_ck_p src_ck_p ck_p 50
rs_ck_n src_ck_n ck_n 50

rload out_p out_n 100
cload_p out_p 0 30f
cload_n out_n 0 30f

.control
set num_threads=1

* a selected, a driven
ac dec 40 100e6 300e9
let gain = (v(out_p) - v(out_n)) / (v(ina_p) - v(ina_n))
let gain_db_vec = db(gain)
wrdata ac_a.txt gain_db_vec
meas ac gain_db find gain_db_vec at=1e9
let corner_db = gain_db - 3
meas ac bw when gain_db_vec=$&corner_db fall=1
let bw_ghz = bw / 1e9
echo "bw_ghz = $&bw_ghz"
meas ac active_28 find gain_db_vec at=28e9
set active_28 = "$&active_28"
let stage_inbuf = db((v(xdut.da_p) - v(xdut.da_n)) / (v(ina_p) - v(ina_n)))
let stage_core = db((v(xdut.core_p) - v(xdut.core_n)) / (v(xdut.da_p) - v(xdut.da_n)))
let stage_outdrv = db((v(out_p) - v(out_n)) / (v(xdut.core_p) - v(xdut.core_n)))
meas ac gain_inbuf_db find stage_inbuf at=1e9
meas ac gain_core_db find stage_core at=1e9
meas ac gain_outdrv_db find stage_outdrv at=1e9

* a selected, b driven
alter vsrc_a_p acmag=0
alter vsrc_a_n acmag=0
alter vsrc_b_p acmag=0.5
alter vsrc_b_n acmag=0.5
ac dec 40 100e6 300e9
let leak_db_vec = db((v(out_p) - v(out_n)) / (v(inb_p) - v(inb_n)))
wrdata ac_leak_b.txt leak_db_vec
meas ac leak_28 find leak_db_vec at=28e9
let feedthrough_db = leak_28 - $active_28
echo "feedthrough_db = $&feedthrough_db"

* b selected, b driven
alter vsrc_ck_p dc=-0.2
alter vsrc_ck_n dc=0.2
ac dec 40 100e6 300e9
let gain = (v(out_p) - v(out_n)) / (v(inb_p) - v(inb_n))
let gain_db_vec = db(gain)
wrdata ac_b.txt gain_db_vec
meas ac gain_db find gain_db_vec at=1e9
let corner_db = gain_db - 3
meas ac bw when gain_db_vec=$&corner_db fall=1
let bw_ghz = bw / 1e9
echo "bw_ghz = $&bw_ghz"
meas ac active_28 find gain_db_vec at=28e9
set active_28 = "$&active_28"

* b selected, a driven
alter vsrc_b_p acmag=0
alter vsrc_b_n acmag=0
alter vsrc_a_p acmag=0.5
alter vsrc_a_n acmag=0.5
ac dec 40 100e6 300e9
let leak_db_vec = db((v(out_p) - v(out_n)) / (v(ina_p) - v(ina_n)))
wrdata ac_leak_a.txt leak_db_vec
meas ac leak_28 find leak_db_vec at=28e9
let feedthrough_db = leak_28 - $active_28
echo "feedthrough_db = $&feedthrough_db"
.endc
.end
