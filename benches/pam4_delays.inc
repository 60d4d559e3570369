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
