.subckt lenmux_clkamp vcc vee in_p in_n out_p out_n dcc_p dcc_n ib

* input termination
xr_term_p in_p ctap vee rppd w=10u l=1.66u b=0
xr_term_n in_n ctap vee rppd w=10u l=1.66u b=0
xc_ctap ctap vcc cap_cmim w=30u l=30u
* holds an unplugged clock input at vcc - 0.4 v, so the stage 1 bases cannot fall
xr_pin_bias ctap pin_bias vee rppd w=1u l=3.62u b=0

* bias mirror
* short channels and xc_start turn the mirror on within a fast supply ramp. the diode
* is 1.9 % wide to offset the higher vds of the outputs.
xm_bias_diode ib ib vcc vcc sg13_hv_pmos w=10.19u l=0.5u ng=1 as=3.4646p ad=3.4646p ps=21.06u pd=21.06u
xc_start ib vee cap_cmim w=5u l=5u
xm_bias_ref1 ref1 ib vcc vcc sg13_hv_pmos w=50u l=0.5u ng=5 as=11p ad=11p ps=62.2u pd=62.2u
xm_bias_ref2 ref2 ib vcc vcc sg13_hv_pmos w=50u l=0.5u ng=5 as=11p ad=11p ps=62.2u pd=62.2u
xm_bias_ref3 ref3 ib vcc vcc sg13_hv_pmos w=50u l=0.5u ng=5 as=11p ad=11p ps=62.2u pd=62.2u

* local references
xq_ref1 ref1 ref1 ref1_e vee npn13G2 Nx=2
xr_ref1 ref1_e vee vee rppd w=2u l=1.28u b=0
xq_ref2 ref2 ref2 ref2_e vee npn13G2 Nx=2
xr_ref2 ref2_e vee vee rppd w=2u l=1.28u b=0
xq_ref3 ref3 ref3 ref3_e vee npn13G2 Nx=2
xr_ref3 ref3_e vee vee rppd w=2u l=1.28u b=0

* level string
* one mirrored 250 ua sets the cascode bases (vcc - 0.15 v), the pin bias (vcc - 0.4 v) and both
* nmos cascode gates. casc_gate leaves the current-source hbts 0.55 v at slow_cold and 1.13 v at fast_hot.
xr_string_base vcc casc_base vee rppd w=1u l=2.06u b=0
xr_string_pin casc_base pin_bias vee rppd w=1u l=3.62u b=0
xr_string_gate pin_bias casc_gate vee rppd w=1u l=8.64u b=0
xr_string_trim casc_gate trim_gate vee rppd w=1u l=8.80u b=0
xm_casc_string trim_gate casc_gate string_c vee sg13_hv_nmos w=5u l=0.45u ng=1 as=1.7p ad=1.7p ps=10.7u pd=10.7u
xq_string string_c ref1 string_e vee npn13G2 Nx=1
xr_string string_e vee vee rppd w=1u l=1.28u b=0
xc_casc_base casc_base vcc cap_cmim w=30u l=30u
xc_pin_bias pin_bias vcc cap_cmim w=20u l=20u
xc_casc_gate casc_gate vcc cap_cmim w=20u l=20u
* trim_gate has no cap of its own because the trim cascode gates already decouple it.
* a cap to vcc lifts it to two thirds of vcc at power-up, and dcc_p and dcc_n with it,
* before the dac and hold currents flow. a cap to vee holds it low for tens of ns.

* stage 1 pair
xq_pair1_p0 load1_n in_p tail1 vee npn13G2 Nx=1
xq_pair1_p1 load1_n in_p tail1 vee npn13G2 Nx=1
xq_pair1_p2 load1_n in_p tail1 vee npn13G2 Nx=1
xq_pair1_p3 load1_n in_p tail1 vee npn13G2 Nx=1
xq_pair1_n0 load1_p in_n tail1 vee npn13G2 Nx=1
xq_pair1_n1 load1_p in_n tail1 vee npn13G2 Nx=1
xq_pair1_n2 load1_p in_n tail1 vee npn13G2 Nx=1
xq_pair1_n3 load1_p in_n tail1 vee npn13G2 Nx=1
xr_load1_p vcc load1_p vee rppd w=10u l=1.66u b=0
xr_load1_n vcc load1_n vee rppd w=10u l=1.66u b=0

* duty trim
* dcc_p pulls on load1_n, so a higher code lengthens the high time of out_p.
xr_trim_p load1_n trim_p vee rppd w=1u l=3.62u b=0  ; hides the wide cascode's drain from the load
xr_trim_n load1_p trim_n vee rppd w=1u l=3.62u b=0
xm_casc_trim_p trim_p trim_gate dcc_p vee sg13_hv_nmos w=240u l=0.45u ng=24 as=48.6p ad=45.6p ps=270u pd=249u  ; low density keeps vgs flat over the codes
xm_casc_trim_n trim_n trim_gate dcc_n vee sg13_hv_nmos w=240u l=0.45u ng=24 as=48.6p ad=45.6p ps=270u pd=249u
* a standing current keeps each trim node inside the dac's 0.5 v to 1.3 v at every code.
* the n side carries one unit (32 ua) more, which puts the centre at code 16.
xq_hold_p dcc_p ref1 hold_p_e vee npn13G2 Nx=1
xr_hold_p hold_p_e vee vee rppd w=1u l=3.10u b=0
xq_hold_n dcc_n ref1 hold_n_e vee npn13G2 Nx=1
xr_hold_n hold_n_e vee vee rppd w=1u l=2.32u b=0

* stage 1 tail
xm_casc_tail1 tail1 casc_gate tail1_c vee sg13_hv_nmos w=120u l=0.45u ng=12 as=25.8p ad=22.8p ps=145u pd=125u  ; all cascodes near 50 ua/um, so their sources sit at one level
xq_tail1_0 tail1_c ref1 tail1_e0 vee npn13G2 Nx=6
xq_tail1_1 tail1_c ref1 tail1_e1 vee npn13G2 Nx=6
xq_tail1_2 tail1_c ref1 tail1_e2 vee npn13G2 Nx=6
xq_tail1_3 tail1_c ref1 tail1_e3 vee npn13G2 Nx=6
xr_tail1_0 tail1_e0 vee vee rppd w=4u l=0.76u b=0
xr_tail1_1 tail1_e1 vee vee rppd w=4u l=0.76u b=0
xr_tail1_2 tail1_e2 vee vee rppd w=4u l=0.76u b=0
xr_tail1_3 tail1_e3 vee vee rppd w=4u l=0.76u b=0

* stage 1 followers
xq_ef1_p0 vcc load1_p ef1_p vee npn13G2 Nx=1
xq_ef1_p1 vcc load1_p ef1_p vee npn13G2 Nx=1
xq_ef1_p2 vcc load1_p ef1_p vee npn13G2 Nx=1
xq_ef1_p3 vcc load1_p ef1_p vee npn13G2 Nx=1
xq_ef1_n0 vcc load1_n ef1_n vee npn13G2 Nx=1
xq_ef1_n1 vcc load1_n ef1_n vee npn13G2 Nx=1
xq_ef1_n2 vcc load1_n ef1_n vee npn13G2 Nx=1
xq_ef1_n3 vcc load1_n ef1_n vee npn13G2 Nx=1
xm_casc_efsrc1_p ef1_p casc_gate efsrc1_p_c vee sg13_hv_nmos w=60u l=0.45u ng=6 as=14.4p ad=11.4p ps=82.9u pd=62.3u
xq_efsrc1_p0 efsrc1_p_c ref1 efsrc1_p_e0 vee npn13G2 Nx=3
xq_efsrc1_p1 efsrc1_p_c ref1 efsrc1_p_e1 vee npn13G2 Nx=3
xq_efsrc1_p2 efsrc1_p_c ref1 efsrc1_p_e2 vee npn13G2 Nx=3
xq_efsrc1_p3 efsrc1_p_c ref1 efsrc1_p_e3 vee npn13G2 Nx=3
xr_efsrc1_p0 efsrc1_p_e0 vee vee rppd w=2u l=0.76u b=0
xr_efsrc1_p1 efsrc1_p_e1 vee vee rppd w=2u l=0.76u b=0
xr_efsrc1_p2 efsrc1_p_e2 vee vee rppd w=2u l=0.76u b=0
xr_efsrc1_p3 efsrc1_p_e3 vee vee rppd w=2u l=0.76u b=0
xm_casc_efsrc1_n ef1_n casc_gate efsrc1_n_c vee sg13_hv_nmos w=60u l=0.45u ng=6 as=14.4p ad=11.4p ps=82.9u pd=62.3u
xq_efsrc1_n0 efsrc1_n_c ref1 efsrc1_n_e0 vee npn13G2 Nx=3
xq_efsrc1_n1 efsrc1_n_c ref1 efsrc1_n_e1 vee npn13G2 Nx=3
xq_efsrc1_n2 efsrc1_n_c ref1 efsrc1_n_e2 vee npn13G2 Nx=3
xq_efsrc1_n3 efsrc1_n_c ref1 efsrc1_n_e3 vee npn13G2 Nx=3
xr_efsrc1_n0 efsrc1_n_e0 vee vee rppd w=2u l=0.76u b=0
xr_efsrc1_n1 efsrc1_n_e1 vee vee rppd w=2u l=0.76u b=0
xr_efsrc1_n2 efsrc1_n_e2 vee vee rppd w=2u l=0.76u b=0
xr_efsrc1_n3 efsrc1_n_e3 vee vee rppd w=2u l=0.76u b=0
xr_damp1_p ef1_p base2_p vee rppd w=20u l=1.27u b=0  ; series r against the next pair's negative input resistance
xr_damp1_n ef1_n base2_n vee rppd w=20u l=1.27u b=0

* stage 2 pair
xq_pair2_p0 col2_n base2_p tail2 vee npn13G2 Nx=1
xq_pair2_p1 col2_n base2_p tail2 vee npn13G2 Nx=1
xq_pair2_p2 col2_n base2_p tail2 vee npn13G2 Nx=1
xq_pair2_p3 col2_n base2_p tail2 vee npn13G2 Nx=1
xq_pair2_n0 col2_p base2_n tail2 vee npn13G2 Nx=1
xq_pair2_n1 col2_p base2_n tail2 vee npn13G2 Nx=1
xq_pair2_n2 col2_p base2_n tail2 vee npn13G2 Nx=1
xq_pair2_n3 col2_p base2_n tail2 vee npn13G2 Nx=1
xq_casc2_p load2_n casc_base col2_n vee npn13G2 Nx=4
xq_casc2_n load2_p casc_base col2_p vee npn13G2 Nx=4
xr_load2_p vcc load2_p vee rppd w=10u l=1.66u b=0
xr_load2_n vcc load2_n vee rppd w=10u l=1.66u b=0

* stage 2 tail
xm_casc_tail2 tail2 casc_gate tail2_c vee sg13_hv_nmos w=120u l=0.45u ng=12 as=25.8p ad=22.8p ps=145u pd=125u
xq_tail2_0 tail2_c ref2 tail2_e0 vee npn13G2 Nx=6
xq_tail2_1 tail2_c ref2 tail2_e1 vee npn13G2 Nx=6
xq_tail2_2 tail2_c ref2 tail2_e2 vee npn13G2 Nx=6
xq_tail2_3 tail2_c ref2 tail2_e3 vee npn13G2 Nx=6
xr_tail2_0 tail2_e0 vee vee rppd w=4u l=0.76u b=0
xr_tail2_1 tail2_e1 vee vee rppd w=4u l=0.76u b=0
xr_tail2_2 tail2_e2 vee vee rppd w=4u l=0.76u b=0
xr_tail2_3 tail2_e3 vee vee rppd w=4u l=0.76u b=0

* stage 2 followers
xq_ef2_p0 vcc load2_p ef2_p vee npn13G2 Nx=1
xq_ef2_p1 vcc load2_p ef2_p vee npn13G2 Nx=1
xq_ef2_p2 vcc load2_p ef2_p vee npn13G2 Nx=1
xq_ef2_p3 vcc load2_p ef2_p vee npn13G2 Nx=1
xq_ef2_n0 vcc load2_n ef2_n vee npn13G2 Nx=1
xq_ef2_n1 vcc load2_n ef2_n vee npn13G2 Nx=1
xq_ef2_n2 vcc load2_n ef2_n vee npn13G2 Nx=1
xq_ef2_n3 vcc load2_n ef2_n vee npn13G2 Nx=1
xm_casc_efsrc2_p ef2_p casc_gate efsrc2_p_c vee sg13_hv_nmos w=60u l=0.45u ng=6 as=14.4p ad=11.4p ps=82.9u pd=62.3u
xq_efsrc2_p0 efsrc2_p_c ref2 efsrc2_p_e0 vee npn13G2 Nx=3
xq_efsrc2_p1 efsrc2_p_c ref2 efsrc2_p_e1 vee npn13G2 Nx=3
xq_efsrc2_p2 efsrc2_p_c ref2 efsrc2_p_e2 vee npn13G2 Nx=3
xq_efsrc2_p3 efsrc2_p_c ref2 efsrc2_p_e3 vee npn13G2 Nx=3
xr_efsrc2_p0 efsrc2_p_e0 vee vee rppd w=2u l=0.76u b=0
xr_efsrc2_p1 efsrc2_p_e1 vee vee rppd w=2u l=0.76u b=0
xr_efsrc2_p2 efsrc2_p_e2 vee vee rppd w=2u l=0.76u b=0
xr_efsrc2_p3 efsrc2_p_e3 vee vee rppd w=2u l=0.76u b=0
xm_casc_efsrc2_n ef2_n casc_gate efsrc2_n_c vee sg13_hv_nmos w=60u l=0.45u ng=6 as=14.4p ad=11.4p ps=82.9u pd=62.3u
xq_efsrc2_n0 efsrc2_n_c ref2 efsrc2_n_e0 vee npn13G2 Nx=3
xq_efsrc2_n1 efsrc2_n_c ref2 efsrc2_n_e1 vee npn13G2 Nx=3
xq_efsrc2_n2 efsrc2_n_c ref2 efsrc2_n_e2 vee npn13G2 Nx=3
xq_efsrc2_n3 efsrc2_n_c ref2 efsrc2_n_e3 vee npn13G2 Nx=3
xr_efsrc2_n0 efsrc2_n_e0 vee vee rppd w=2u l=0.76u b=0
xr_efsrc2_n1 efsrc2_n_e1 vee vee rppd w=2u l=0.76u b=0
xr_efsrc2_n2 efsrc2_n_e2 vee vee rppd w=2u l=0.76u b=0
xr_efsrc2_n3 efsrc2_n_e3 vee vee rppd w=2u l=0.76u b=0
xr_damp2_p ef2_p base3_p vee rppd w=20u l=1.27u b=0  ; series r against the next pair's negative input resistance
xr_damp2_n ef2_n base3_n vee rppd w=20u l=1.27u b=0

* stage 3 pair
xq_pair3_p0 col3_n base3_p tail3 vee npn13G2 Nx=1
xq_pair3_p1 col3_n base3_p tail3 vee npn13G2 Nx=1
xq_pair3_p2 col3_n base3_p tail3 vee npn13G2 Nx=1
xq_pair3_p3 col3_n base3_p tail3 vee npn13G2 Nx=1
xq_pair3_n0 col3_p base3_n tail3 vee npn13G2 Nx=1
xq_pair3_n1 col3_p base3_n tail3 vee npn13G2 Nx=1
xq_pair3_n2 col3_p base3_n tail3 vee npn13G2 Nx=1
xq_pair3_n3 col3_p base3_n tail3 vee npn13G2 Nx=1
xq_casc3_p load3_n casc_base col3_n vee npn13G2 Nx=4
xq_casc3_n load3_p casc_base col3_p vee npn13G2 Nx=4
xr_load3_p vcc load3_p vee rppd w=10u l=1.66u b=0
xr_load3_n vcc load3_n vee rppd w=10u l=1.66u b=0

* stage 3 tail
xm_casc_tail3 tail3 casc_gate tail3_c vee sg13_hv_nmos w=120u l=0.45u ng=12 as=25.8p ad=22.8p ps=145u pd=125u
xq_tail3_0 tail3_c ref3 tail3_e0 vee npn13G2 Nx=6
xq_tail3_1 tail3_c ref3 tail3_e1 vee npn13G2 Nx=6
xq_tail3_2 tail3_c ref3 tail3_e2 vee npn13G2 Nx=6
xq_tail3_3 tail3_c ref3 tail3_e3 vee npn13G2 Nx=6
xr_tail3_0 tail3_e0 vee vee rppd w=4u l=0.71u b=0
xr_tail3_1 tail3_e1 vee vee rppd w=4u l=0.71u b=0
xr_tail3_2 tail3_e2 vee vee rppd w=4u l=0.71u b=0
xr_tail3_3 tail3_e3 vee vee rppd w=4u l=0.71u b=0

* stage 3 followers
xq_ef3_p0 vcc load3_p out_p vee npn13G2 Nx=2  ; 6 ma in nx=2 for the quad bases
xq_ef3_p1 vcc load3_p out_p vee npn13G2 Nx=2
xq_ef3_p2 vcc load3_p out_p vee npn13G2 Nx=2
xq_ef3_p3 vcc load3_p out_p vee npn13G2 Nx=2
xq_ef3_n0 vcc load3_n out_n vee npn13G2 Nx=2
xq_ef3_n1 vcc load3_n out_n vee npn13G2 Nx=2
xq_ef3_n2 vcc load3_n out_n vee npn13G2 Nx=2
xq_ef3_n3 vcc load3_n out_n vee npn13G2 Nx=2
xm_casc_efsrc3_p out_p casc_gate efsrc3_p_c vee sg13_hv_nmos w=120u l=0.45u ng=12 as=25.8p ad=22.8p ps=145u pd=125u
xq_efsrc3_p0 efsrc3_p_c ref3 efsrc3_p_e0 vee npn13G2 Nx=6
xq_efsrc3_p1 efsrc3_p_c ref3 efsrc3_p_e1 vee npn13G2 Nx=6
xq_efsrc3_p2 efsrc3_p_c ref3 efsrc3_p_e2 vee npn13G2 Nx=6
xq_efsrc3_p3 efsrc3_p_c ref3 efsrc3_p_e3 vee npn13G2 Nx=6
xr_efsrc3_p0 efsrc3_p_e0 vee vee rppd w=4u l=0.76u b=0
xr_efsrc3_p1 efsrc3_p_e1 vee vee rppd w=4u l=0.76u b=0
xr_efsrc3_p2 efsrc3_p_e2 vee vee rppd w=4u l=0.76u b=0
xr_efsrc3_p3 efsrc3_p_e3 vee vee rppd w=4u l=0.76u b=0
xm_casc_efsrc3_n out_n casc_gate efsrc3_n_c vee sg13_hv_nmos w=120u l=0.45u ng=12 as=25.8p ad=22.8p ps=145u pd=125u
xq_efsrc3_n0 efsrc3_n_c ref3 efsrc3_n_e0 vee npn13G2 Nx=6
xq_efsrc3_n1 efsrc3_n_c ref3 efsrc3_n_e1 vee npn13G2 Nx=6
xq_efsrc3_n2 efsrc3_n_c ref3 efsrc3_n_e2 vee npn13G2 Nx=6
xq_efsrc3_n3 efsrc3_n_c ref3 efsrc3_n_e3 vee npn13G2 Nx=6
xr_efsrc3_n0 efsrc3_n_e0 vee vee rppd w=4u l=0.76u b=0
xr_efsrc3_n1 efsrc3_n_e1 vee vee rppd w=4u l=0.76u b=0
xr_efsrc3_n2 efsrc3_n_e2 vee vee rppd w=4u l=0.76u b=0
xr_efsrc3_n3 efsrc3_n_e3 vee vee rppd w=4u l=0.76u b=0

.ends lenmux_clkamp
