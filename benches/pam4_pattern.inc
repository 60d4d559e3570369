.control
* run 3: patterns from an operating point at the clock's crossing, each
* selection window on the centre of a settled dac symbol. After the last
* symbol both inputs rest at one level for three periods, and the glitch
* window is the period that follows.
let period = v(param_period)[0]
let data_delay = $data_delay
let clock_delay = $clock_delay
let symbols = v(param_symbols)[0]
let start = 60p
let first_rise = start + period / 2 + 4 * period
let delay = first_rise + clock_delay - data_delay - period / 4 + v(param_skew)[0]
let first_sample = first_rise + clock_delay + period / 4
let sample_step = period / 2
let glitch_from = first_sample + (2 * symbols + 1) * sample_step + 3 * period
let glitch_to = glitch_from + period
let power_to = first_sample + (2 * symbols - 1) * sample_step
let stop = glitch_to + 2p
set stop = "$&stop"
set from = "$&first_rise"
set first_sample = "$&first_sample"
set sample_step = "$&sample_step"
set glitch_from = "$&glitch_from"
set glitch_to = "$&glitch_to"
set power_to = "$&power_to"
alterparam use_pattern=1
alterparam clock_rest=0
alterparam clock_start=$&start
alterparam pattern_delay=$&delay
reset
tran 0.5p $stop 0 1p

echo "pam4_first_sample_s = $first_sample"
echo "pam4_sample_step_s = $sample_step"
echo "pam4_glitch_from_s = $glitch_from"
echo "pam4_glitch_to_s = $glitch_to"
let supply_power = -v(vcc) * i(vcc)
meas tran average_power avg supply_power from=$from to=$power_to
let power_mw = average_power * 1000
echo "power_mw = $&power_mw"
let output = v(out_p) - v(out_n)
wrdata pam4_wave.txt output
.endc
