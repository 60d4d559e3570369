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

* klu factors the drawn blocks' coupling capacitances about ten times faster than
* the default solver: the pam4 bench at tt ran in 3.3 instead of 10.5 minutes, with
* the same figures
* klu's operating points stopped on a singular matrix at the slow corners until
* every node got a 1 tohm shunt, which moved the pam4 bench's figures at tt by
* 0.3 mV at most
.options klu rshunt=1e12

