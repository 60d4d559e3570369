lenmux differential return loss of the data, clock and output ports
.include ../cells/lenmux.spice

vcc vcc 0 {vdd}
iref 0 iref 100u
vcode_hi code_hi 0 {vdd}
xdut vcc 0 ina_p ina_n inb_p inb_n ck_p ck_n out_p out_n iref
+ 0 0 0 0 code_hi 0 0 0 0 code_hi 0 0 0 0 code_hi lenmux

* each port is driven by a differential ac source, 0.5 V a side in opposite
* phase, behind 50 ohm a side to ac ground, which is the 100 ohm differential
* reference. the impedance z is the pin voltage v(p) - v(n) over the pin
* current (i_p - i_n) / 2, each pin current read from its series source, and
* with no common mode driven, gamma = (z - 100) / (z + 100) is the
* differential reflection itself. return loss is -20 log10 |gamma|.

* data inputs
vcm_a cm_a vcc -0.4
vsrc_a_p src_a_p cm_a dc 0 ac 0
vsrc_a_n src_a_n cm_a dc 0 ac 0 180
rs_a_p src_a_p ina_p 50
rs_a_n src_a_n ina_n 50
vcm_b cm_b vcc -0.4
vsrc_b_p src_b_p cm_b dc 0 ac 0
vsrc_b_n src_b_n cm_b dc 0 ac 0 180
rs_b_p src_b_p inb_p 50
rs_b_n src_b_n inb_n 50

* clock static, 0.4 V between the sources
vcm_ck cm_ck vcc -0.4
vsrc_ck_p src_ck_p cm_ck dc 0.2 ac 0
vsrc_ck_n src_ck_n cm_ck dc -0.2 ac 0 180
rs_ck_p src_ck_p ck_p 50
rs_ck_n src_ck_n ck_n 50

* load
* the 100 ohm load is split about a centre held by 1 F, so the bias is that of
* the floating load while each side sees 50 ohm to ground in ac. the 30 fF sits
* on the load side of the current sense, so it is not part of the output port.
vsense_out_p load_p out_p 0
vsense_out_n load_n out_n 0
cload_p load_p 0 30f
cload_n load_n 0 30f
rload_p load_p drive_p 50
rload_n load_n drive_n 50
vsrc_out_p drive_p centre dc 0 ac 0
vsrc_out_n drive_n centre dc 0 ac 0 180
ccentre centre 0 1

.control
set num_threads=1

* input a, a selected
alter vsrc_a_p acmag=0.5
alter vsrc_a_n acmag=0.5
ac dec 40 100e6 100e9
let z = (v(ina_p) - v(ina_n)) / ((i(vsrc_a_n) - i(vsrc_a_p)) / 2)
let rl = -db((z - 100) / (z + 100))
foreach ghz 1 28 40
  let hz = $ghz * 1e9
  meas ac point find rl at=$&hz
  echo "rl_in_a_{$ghz}ghz_db = $&point"
end
alter vsrc_a_p acmag=0
alter vsrc_a_n acmag=0

* clock, a selected
alter vsrc_ck_p acmag=0.5
alter vsrc_ck_n acmag=0.5
ac dec 40 100e6 100e9
let z = (v(ck_p) - v(ck_n)) / ((i(vsrc_ck_n) - i(vsrc_ck_p)) / 2)
let rl = -db((z - 100) / (z + 100))
foreach ghz 1 28 40
  let hz = $ghz * 1e9
  meas ac point find rl at=$&hz
  echo "rl_ck_{$ghz}ghz_db = $&point"
end
alter vsrc_ck_p acmag=0
alter vsrc_ck_n acmag=0

* output, a selected
alter vsrc_out_p acmag=0.5
alter vsrc_out_n acmag=0.5
ac dec 40 100e6 100e9
let z = (v(out_p) - v(out_n)) / ((i(vsense_out_p) - i(vsense_out_n)) / 2)
let rl = -db((z - 100) / (z + 100))
foreach ghz 1 28 40
  let hz = $ghz * 1e9
  meas ac point find rl at=$&hz
  echo "rl_out_{$ghz}ghz_db = $&point"
end
alter vsrc_out_p acmag=0
alter vsrc_out_n acmag=0

* b selected
alter vsrc_ck_p dc=-0.2
alter vsrc_ck_n dc=0.2

* input b, b selected
alter vsrc_b_p acmag=0.5
alter vsrc_b_n acmag=0.5
ac dec 40 100e6 100e9
let z = (v(inb_p) - v(inb_n)) / ((i(vsrc_b_n) - i(vsrc_b_p)) / 2)
let rl = -db((z - 100) / (z + 100))
foreach ghz 1 28 40
  let hz = $ghz * 1e9
  meas ac point find rl at=$&hz
  echo "rl_in_b_{$ghz}ghz_db = $&point"
end
alter vsrc_b_p acmag=0
alter vsrc_b_n acmag=0

* clock, b selected
alter vsrc_ck_p acmag=0.5
alter vsrc_ck_n acmag=0.5
ac dec 40 100e6 100e9
let z = (v(ck_p) - v(ck_n)) / ((i(vsrc_ck_n) - i(vsrc_ck_p)) / 2)
let rl = -db((z - 100) / (z + 100))
foreach ghz 1 28 40
  let hz = $ghz * 1e9
  meas ac point find rl at=$&hz
  echo "rl_ck_{$ghz}ghz_db = $&point"
end
alter vsrc_ck_p acmag=0
alter vsrc_ck_n acmag=0

* output, b selected
alter vsrc_out_p acmag=0.5
alter vsrc_out_n acmag=0.5
ac dec 40 100e6 100e9
let z = (v(out_p) - v(out_n)) / ((i(vsense_out_p) - i(vsense_out_n)) / 2)
let rl = -db((z - 100) / (z + 100))
foreach ghz 1 28 40
  let hz = $ghz * 1e9
  meas ac point find rl at=$&hz
  echo "rl_out_{$ghz}ghz_db = $&point"
end
.endc
.end
