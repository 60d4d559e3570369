lenmux supply rejection
.include ../cells/lenmux.spice

* 1 V of ac ripple on vcc alone. the input and clock common modes are referred
* to vcc, as a driver terminated to the same rail would be, while iref and the
* code pins are referred to ground.
vcc vcc 0 dc {vdd} ac 1
iref 0 iref 100u
vcode_hi code_hi 0 {vdd}
xdut vcc 0 ina_p ina_n inb_p inb_n ck_p ck_n out_p out_n iref
+ 0 0 0 0 code_hi 0 0 0 0 code_hi 0 0 0 0 code_hi lenmux

* data inputs at zero
vcm_a cm_a vcc -0.4
rs_a_p cm_a ina_p 50
rs_a_n cm_a ina_n 50
vcm_b cm_b vcc -0.4
rs_b_p cm_b inb_p 50
rs_b_n cm_b inb_n 50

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

* a selected, then b selected
foreach selection a b
  ac dec 100 10e6 50e9
  let hz = real(frequency)
  let output = db((v(out_p) - v(out_n)) / v(vcc))
  let inbuf = db((v(xdut.da_p) - v(xdut.da_n)) / v(vcc))
  let core = db((v(xdut.core_p) - v(xdut.core_n)) / v(vcc))
  let clock = db((v(xdut.ckq_p) - v(xdut.ckq_n)) / v(vcc))
  wrdata supply_{$selection}.txt output inbuf core clock

  * worst point, then each stage's differential ripple there
  let worst = vecmax(output)
  let worst_hz = vecmax((output ge worst) * hz)
  let worst_ghz = worst_hz / 1e9
  echo "supply_worst_db = $&worst"
  echo "supply_worst_ghz = $&worst_ghz"
  meas ac point find inbuf at=$&worst_hz
  echo "supply_inbuf_db = $&point"
  meas ac point find core at=$&worst_hz
  echo "supply_core_db = $&point"
  meas ac point find clock at=$&worst_hz
  echo "supply_clock_db = $&point"

  meas ac point find output at=100e6
  echo "supply_100mhz_db = $&point"
  meas ac point find output at=1e9
  echo "supply_1ghz_db = $&point"
  meas ac point find output at=10e9
  echo "supply_10ghz_db = $&point"

  alter vsrc_ck_p dc=-0.2
  alter vsrc_ck_n dc=0.2
end
.endc
.end
