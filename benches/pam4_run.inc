* the pam4 and pam4_64 decks: rate and pattern come from the deck
.include ../cells/lenmux.spice
.include ../build/probes/vce_save.inc

.param period={1/rate}
.param edge=10p
.param fullscale=0.4
.param ramp=1
.param use_pattern=0
.param clock_rest=1
.param step_time=100p
.param clock_start=250p
* runs 1 and 2 keep the pattern and its breakpoints beyond their end
.param pattern_delay=20n
.param phase_skew=0
.param rest_level=-1

* supply and reference: in run 1, iref up, then vcc up, then vcc down, then iref down
vcc vcc 0 pwl(0 {vdd*(1-ramp)} 4n {vdd*(1-ramp)} 4.2n {vdd} 9n {vdd} 9.2n {vdd*(1-ramp)})
iref 0 iref pwl(0 {100u*(1-ramp)} 20p 100u 9.5n 100u 9.52n {100u*(1-ramp)})

* trim codes at 16
vcode_hi code_hi 0 {vdd}
xdut vcc 0 ina_p ina_n inb_p inb_n ck_p ck_n out_p out_n iref
+ 0 0 0 0 code_hi 0 0 0 0 code_hi 0 0 0 0 code_hi lenmux

* data: in runs 1 and 2 a steps up at step_time and b stays low
vstep step_a 0 pwl(0 -1 {step_time-edge/2} -1 {step_time+edge/2} 1)

* data in run 3: each path rests at its pattern's mean level before its
* first symbol, so that the operating point starts the die near its thermal
* mean, and both rest at rest_level after their last symbol
.param end_a={pattern_delay+pattern_symbols*period}
.param end_b={pattern_delay+pattern_symbols*period+period/2}
vhold_a hold_a 0 pwl(0 1 {pattern_delay-edge/2} 1 {pattern_delay+edge/2} 0 {end_a-edge/2} 0 {end_a+edge/2} 1)
vhold_b hold_b 0 pwl(0 1 {pattern_delay+period/2-edge/2} 1 {pattern_delay+period/2+edge/2} 0 {end_b-edge/2} 0 {end_b+edge/2} 1)
vrest_a rest_a 0 pwl(0 {pattern_mean_a} {pattern_delay+period} {pattern_mean_a} {pattern_delay+period+edge} {rest_level})
vrest_b rest_b 0 pwl(0 {pattern_mean_b} {pattern_delay+period} {pattern_mean_b} {pattern_delay+period+edge} {rest_level})
bdata_a data_a 0 v = use_pattern * (v(pattern_a) * (1 - v(hold_a)) + v(rest_a) * v(hold_a)) + (1 - use_pattern) * v(step_a)
bdata_b data_b 0 v = use_pattern * (v(pattern_b) * (1 - v(hold_b)) + v(rest_b) * v(hold_b)) - (1 - use_pattern)

bsrc_a_p src_a_p 0 v = v(vcc) - 0.4 + fullscale / 2 * v(data_a)
bsrc_a_n src_a_n 0 v = v(vcc) - 0.4 - fullscale / 2 * v(data_a)
bsrc_b_p src_b_p 0 v = v(vcc) - 0.4 + fullscale / 2 * v(data_b)
bsrc_b_n src_b_n 0 v = v(vcc) - 0.4 - fullscale / 2 * v(data_b)
rs_a_p src_a_p ina_p 50
rs_a_n src_a_n ina_n 50
rs_b_p src_b_p inb_p 50
rs_b_n src_b_n inb_n 50

* clock: held at clock_rest until clock_start, then 400 mVppd at the pins.
* Run 3 rests at the crossing, because a clock held static heats one side
* of each pair and moves the duty cycle for several ns.
vclock clock 0 pulse(1 -1 {clock_start-edge/2} {edge} {edge} {period/2-edge} {period})
vclock_gate clock_gate 0 pwl(0 {clock_rest} {clock_start-edge/2} {clock_rest} {clock_start+edge/2} 1)
bsrc_ck_p src_ck_p 0 v = v(vcc) - 0.4 + 0.2 * v(clock) * v(clock_gate)
bsrc_ck_n src_ck_n 0 v = v(vcc) - 0.4 - 0.2 * v(clock) * v(clock_gate)
rs_ck_p src_ck_p ck_p 50
rs_ck_n src_ck_n ck_n 50

* modulator driver input
rload out_p out_n 100
cload_p out_p 0 30f
cload_n out_n 0 30f

* parameters carried into the control blocks
vparam_period param_period 0 {period}
vparam_step param_step 0 {step_time}
vparam_clock param_clock 0 {clock_start}
vparam_symbols param_symbols 0 {pattern_symbols}
vparam_skew param_skew 0 {phase_skew}

.save v(out_p) v(out_n) v(vcc) i(vcc) v(param_period) v(param_step) v(param_clock) v(param_symbols) v(param_skew)
.option method=gear

.control
set num_threads=1

* run 1: power-up and power-down, inputs and clock static
alterparam step_time=1
alterparam clock_start=1
reset
* a 5 ps step limit, because with 20 ps the 0.2 ns ramp at ff, 3.135 V and 85 C
* stopped on a timestep too small in the bias stack
tran 5p 9.6n 0 5p
.endc

.include ../build/probes/vce_max.inc
.include ../build/probes/vbc_classes.inc

.control
* run 2: data delay with the clock static, then clock delay
alterparam ramp=0
alterparam step_time=100p
alterparam clock_start=250p
reset
tran 0.5p 450p 0 1p
let period = v(param_period)[0]
let step_time = v(param_step)[0]
let clock_start = v(param_clock)[0]
let rise_3 = clock_start + period / 2 + 3 * period
meas tran data_out when v(out_p)=v(out_n) rise=1 td=$&step_time
meas tran clock_out when v(out_p)=v(out_n) rise=1 td=$&rise_3
let data_delay = data_out - step_time
let clock_delay = clock_out - rise_3
let data_delay_ps = data_delay * 1e12
let clock_delay_ps = clock_delay * 1e12
echo "data_delay_ps = $&data_delay_ps"
echo "clock_delay_ps = $&clock_delay_ps"
set data_delay = "$&data_delay"
set clock_delay = "$&clock_delay"
.endc

.include ../build/probes/vce_max.inc
.include ../build/probes/vbc_classes.inc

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

.include ../build/probes/vce_max.inc
.include ../build/probes/vbc_classes.inc
