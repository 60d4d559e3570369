lenmux output noise estimate with the clock static
.include ../cells/lenmux.spice

* an estimate: ngspice has no periodic noise analysis, so .noise runs about
* the operating point with the clock held static on the path under test, and
* the noise that the running clock folds onto the output is not counted.

* klu returns no noise vectors, so the sparse solver is set here. signoff's
* header sets only the seed and any [spice] options, and the later line wins.
.option sparse

vcc vcc 0 {vdd}
iref 0 iref 100u
vcode_hi code_hi 0 {vdd}
xdut vcc 0 ina_p ina_n inb_p inb_n ck_p ck_n out_p out_n iref
+ 0 0 0 0 code_hi 0 0 0 0 code_hi 0 0 0 0 code_hi lenmux

* each data input is driven by one differential source, split about its
* common mode, through 50 ohm a side. source, clock and load resistors are
* noiseless, so the figures hold the macro's own noise. the input-referred
* noise is referred to the differential pin voltage, as the gain is.
vin_a in_a 0 dc 0 ac 1
vin_b in_b 0 dc 0 ac 0
vcm_a cm_a vcc -0.4
esrc_a_p src_a_p cm_a in_a 0 0.5
esrc_a_n src_a_n cm_a in_a 0 -0.5
rs_a_p src_a_p ina_p 50 noisy=0
rs_a_n src_a_n ina_n 50 noisy=0
vcm_b cm_b vcc -0.4
esrc_b_p src_b_p cm_b in_b 0 0.5
esrc_b_n src_b_n cm_b in_b 0 -0.5
rs_b_p src_b_p inb_p 50 noisy=0
rs_b_n src_b_n inb_n 50 noisy=0

* clock static, 0.4 V between the sources
vcm_ck cm_ck vcc -0.4
vsrc_ck_p src_ck_p cm_ck 0.2
vsrc_ck_n src_ck_n cm_ck -0.2
rs_ck_p src_ck_p ck_p 50 noisy=0
rs_ck_n src_ck_n ck_n 50 noisy=0

rload out_p out_n 100 noisy=0
cload_p out_p 0 30f
cload_n out_n 0 30f

.control
set num_threads=1

* a selected, a driven, then b selected, b driven
foreach path a b
  ac dec 40 10e6 40e9
  let gain = mag((v(out_p) - v(out_n)) / (v(in{$path}_p) - v(in{$path}_n)))
  set gainplot = $curplot
  noise v(out_p,out_n) vin_$path dec 40 10e6 40e9
  set totalplot = $curplot
  setplot previous

  * trapezoid over the sweep, which is the ac sweep point for point
  let input = onoise_spectrum / {$gainplot}.gain
  let hz = real(frequency)
  let last = length(hz) - 1
  let step = hz[1,last] - hz[0,last-1]
  let output_square = onoise_spectrum * onoise_spectrum
  let input_square = input * input
  let output_area = mean((output_square[1,last] + output_square[0,last-1]) / 2 * step) * last
  let input_area = mean((input_square[1,last] + input_square[0,last-1]) / 2 * step) * last
  let output_uv = sqrt(output_area) * 1e6
  let input_uv = sqrt(input_area) * 1e6
  set output_uv = "$&output_uv"
  set input_uv = "$&input_uv"
  set spectrumplot = $curplot

  setplot $gainplot
  let output_density = {$spectrumplot}.onoise_spectrum * 1e9
  let input_density = {$spectrumplot}.input * 1e9
  meas ac point find output_density at=1e9
  echo "noise_out_1ghz_nv = $&point"
  meas ac point find output_density at=28e9
  echo "noise_out_28ghz_nv = $&point"
  echo "noise_out_uv = $output_uv"
  meas ac point find input_density at=1e9
  echo "noise_in_1ghz_nv = $&point"
  meas ac point find input_density at=28e9
  echo "noise_in_28ghz_nv = $&point"
  echo "noise_in_uv = $input_uv"

  alter vin_a acmag=0
  alter vin_b acmag=1
  alter vsrc_ck_p dc=-0.2
  alter vsrc_ck_n dc=0.2
end
.endc
.end
