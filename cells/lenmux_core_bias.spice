.subckt lenmux_core_bias vcc vee ib tail_bias casc_base

* input mirror
* short channels keep the gate area small enough for the 100 ua from the pin, and the
* diode is 1.6 % wide to offset the higher vds of the outputs. the tails must be on
* when a 0.2 ns supply ramp ends, because the data inputs are then at their level, so
* xc_tail_ref ties tail_bias to vcc and the ramp lifts it. xc_start pulls ib down to
* hold it there; larger, it overdrives the tails for a nanosecond after the ramp.
xm_bias_in ib ib vcc vcc sg13_hv_pmos w=10.16u l=0.5u ng=1 as=3.4544p ad=3.4544p ps=21u pd=21u
xc_start ib vee cap_cmim w=5u l=5u
xm_bias_tail tail_bias ib vcc vcc sg13_hv_pmos w=100u l=0.5u ng=10 as=22p ad=19p ps=124.4u pd=103.8u
xm_bias_gate casc_gate ib vcc vcc sg13_hv_pmos w=5u l=0.5u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
xc_tail_ref tail_bias vcc cap_cmim w=5u l=5u

* nmos cascode gate
* the gate sits two V_BE and 0.5 V above vee, because a gate referred to vcc moves
* with vcc, the rppd corner and the nmos threshold together and leaves the 0.5 to 1.2 V
* window of the sink below it at slow_cold or fast_hot
xr_gate_shift casc_gate gate_mid vee rppd w=1u l=38.7u b=0
xq_gate_hi gate_mid gate_mid gate_low vee npn13G2 Nx=1
xq_gate_lo gate_low gate_low vee vee npn13G2 Nx=1
* xc_kick_gate lifts the gate with the supply ramp, so the sink's nmos conducts as
* soon as its hbt does. a cap to vee held the gate low for several ns, and the hbt
* saturated with its base-collector junction 1 V forward.
xc_kick_gate casc_gate vcc cap_cmim w=4u l=4u

* cascode base
xr_casc_base vcc casc_base vee rppd w=2u l=2.06u b=0
xm_casc_sink casc_base casc_gate sink vee sg13_hv_nmos w=20u l=0.45u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u
xq_casc_sink sink tail_bias deg_sink vee npn13G2 Nx=1
xr_casc_sink deg_sink vee vee rppd w=2u l=3.6u b=0
xc_casc_base vcc casc_base cap_cmim w=30u l=30u
.ends lenmux_core_bias
