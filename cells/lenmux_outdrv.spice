.subckt lenmux_outdrv vcc vee in_p in_n out_p out_n ib

* local references
* the tails have their own 1 mA reference because their 34 mA of base current
* would pull the 200 uA reference down by about a third.
* short pmos channels and xc_start bring both references up during a fast supply
* ramp. the diode is 1.7 % wide to offset the higher vds of the outputs.
xm_diode_ib ib ib vcc vcc sg13_hv_pmos w=10.17u l=0.5u ng=1 as=3.4578p ad=3.4578p ps=21.02u pd=21.02u
xc_start ib vee cap_cmim w=6.5u l=6.5u
xm_mirror_ref ref ib vcc vcc sg13_hv_pmos w=20u l=0.5u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u
xq_ref ref ref ref_e vee npn13G2 Nx=1
xr_ref ref_e vee vee rppd w=2u l=23.8u b=0 ; 0.58 V, for the follower sources
* xc_kick_ref lifts ref with a fast supply ramp, so that its sinks conduct before
* gcas has risen. without it they see up to 1.46 V at slow_cold. it must stay this
* small, because it also drops ref at power-down while gcas lags, and four times
* the area takes the sinks to nearly 1.5 V at fast_hot.
xc_kick_ref ref vcc cap_cmim w=2u l=2u
xm_mirror_tail ref_tail ib vcc vcc sg13_hv_pmos w=100u l=0.5u ng=10 as=22p ad=19p ps=124.4u pd=103.8u
xq_ref_tail ref_tail ref_tail ref_tail_e vee npn13G2 Nx=1 ; same emitter density as the tails
xr_ref_tail ref_tail_e vee vee rppd w=4u l=3.22u b=0
* xc_ref_tail lets the tail current follow fast supply ripple. without it the
* follower's response to supply ripple peaks by 1 dB at slow_cold, where the ripple
* at the core output dips near 40 GHz. 6 to 8 um keep that response flat at every
* corner, and 14 um peaks again.
xc_ref_tail ref_tail vcc cap_cmim w=7u l=7u

* cascode gate
* gcas has no cap beyond the cascode gates. it must follow its sink within a few
* hundred ps of the supply ramp, because the level shift it enables holds the output
* tails under 1.5 V at power-up.
xr_gcas vcc gcas vee rppd w=1u l=4.5u b=0 ; only 0.23 V, so the sources keep 0.5 V at slow_cold
xm_diode_gcas gcas gcas gcas_m vee sg13_hv_nmos w=2u l=0.45u ng=1 as=1.2p ad=1.2p ps=5.2u pd=5.2u
xq_gcas gcas_m ref gcas_e vee npn13G2 Nx=1
xr_gcas_e gcas_e vee vee rppd w=2u l=23.8u b=0

* output cascode base
* cb is decoupled to vcc, and only lightly. tied to vee it lags a rising supply and
* the cascodes take nearly all of vcc, and a large cap holds its drop after the output
* current has gone at power-down.
xr_cb vcc cb vee rppd w=2u l=4.73u b=0 ; sets the output pair vce
xc_cb cb vcc cap_cmim w=10u l=10u
xm_casc_cb cb gcas cb_m vee sg13_hv_nmos w=10u l=0.45u ng=2 as=4.5p ad=3p ps=12.4u pd=1.2u
xq_sink_cb cb_m ref cb_e vee npn13G2 Nx=2
xr_sink_cb cb_e vee vee rppd w=6u l=12.48u b=0

* followers
xq_ef_p1 vcc in_p ef_p vee npn13G2 Nx=1 ; eight single emitters a side for offset
xq_ef_p2 vcc in_p ef_p vee npn13G2 Nx=1
xq_ef_p3 vcc in_p ef_p vee npn13G2 Nx=1
xq_ef_p4 vcc in_p ef_p vee npn13G2 Nx=1
xq_ef_p5 vcc in_p ef_p vee npn13G2 Nx=1
xq_ef_p6 vcc in_p ef_p vee npn13G2 Nx=1
xq_ef_p7 vcc in_p ef_p vee npn13G2 Nx=1
xq_ef_p8 vcc in_p ef_p vee npn13G2 Nx=1
xq_ef_n1 vcc in_n ef_n vee npn13G2 Nx=1
xq_ef_n2 vcc in_n ef_n vee npn13G2 Nx=1
xq_ef_n3 vcc in_n ef_n vee npn13G2 Nx=1
xq_ef_n4 vcc in_n ef_n vee npn13G2 Nx=1
xq_ef_n5 vcc in_n ef_n vee npn13G2 Nx=1
xq_ef_n6 vcc in_n ef_n vee npn13G2 Nx=1
xq_ef_n7 vcc in_n ef_n vee npn13G2 Nx=1
xq_ef_n8 vcc in_n ef_n vee npn13G2 Nx=1

* level shift
* xr_shift_comp makes the bypassed shift a compensated divider, which keeps the gain
* flat above 1 GHz instead of stepping down by the bypass to base capacitance ratio.
* the bypass is sized for a flat step response midway between the corners. the tail
* that remains is within 2.5 % of the step and settles with about 120 ps.
xr_shift_p ef_p base_p vee rppd w=16u l=4.6u b=0
xr_shift_n ef_n base_n vee rppd w=16u l=4.6u b=0
xc_shift_p base_p ef_p cap_cmim w=34.5u l=34.5u
xc_shift_n base_n ef_n cap_cmim w=34.5u l=34.5u
xr_shift_comp base_p base_n vee rppd w=1u l=8.4u b=0

* follower sources
* a source mismatch shifts the pair base ahead of a gain of three. eight instances a
* side and 0.55 V of emitter degeneration hold it to about 3.5 mV at the output.
xm_casc_ef_p base_p gcas src_p vee sg13_hv_nmos w=40u l=0.45u ng=8 as=15p ad=12p ps=16u pd=4.8u ; no wider, its drain loads the pair base
xm_casc_ef_n base_n gcas src_n vee sg13_hv_nmos w=40u l=0.45u ng=8 as=15p ad=12p ps=16u pd=4.8u ; no wider, its drain loads the pair base
xq_src_p1 src_p ref src_p1 vee npn13G2 Nx=1
xq_src_p2 src_p ref src_p2 vee npn13G2 Nx=1
xq_src_p3 src_p ref src_p3 vee npn13G2 Nx=1
xq_src_p4 src_p ref src_p4 vee npn13G2 Nx=1
xq_src_p5 src_p ref src_p5 vee npn13G2 Nx=1
xq_src_p6 src_p ref src_p6 vee npn13G2 Nx=1
xq_src_p7 src_p ref src_p7 vee npn13G2 Nx=1
xq_src_p8 src_p ref src_p8 vee npn13G2 Nx=1
xq_src_n1 src_n ref src_n1 vee npn13G2 Nx=1
xq_src_n2 src_n ref src_n2 vee npn13G2 Nx=1
xq_src_n3 src_n ref src_n3 vee npn13G2 Nx=1
xq_src_n4 src_n ref src_n4 vee npn13G2 Nx=1
xq_src_n5 src_n ref src_n5 vee npn13G2 Nx=1
xq_src_n6 src_n ref src_n6 vee npn13G2 Nx=1
xq_src_n7 src_n ref src_n7 vee npn13G2 Nx=1
xq_src_n8 src_n ref src_n8 vee npn13G2 Nx=1
xr_src_p1 src_p1 vee vee rppd w=4u l=16.73u b=0
xr_src_p2 src_p2 vee vee rppd w=4u l=16.73u b=0
xr_src_p3 src_p3 vee vee rppd w=4u l=16.73u b=0
xr_src_p4 src_p4 vee vee rppd w=4u l=16.73u b=0
xr_src_p5 src_p5 vee vee rppd w=4u l=16.73u b=0
xr_src_p6 src_p6 vee vee rppd w=4u l=16.73u b=0
xr_src_p7 src_p7 vee vee rppd w=4u l=16.73u b=0
xr_src_p8 src_p8 vee vee rppd w=4u l=16.73u b=0
xr_src_n1 src_n1 vee vee rppd w=4u l=16.73u b=0
xr_src_n2 src_n2 vee vee rppd w=4u l=16.73u b=0
xr_src_n3 src_n3 vee vee rppd w=4u l=16.73u b=0
xr_src_n4 src_n4 vee vee rppd w=4u l=16.73u b=0
xr_src_n5 src_n5 vee vee rppd w=4u l=16.73u b=0
xr_src_n6 src_n6 vee vee rppd w=4u l=16.73u b=0
xr_src_n7 src_n7 vee vee rppd w=4u l=16.73u b=0
xr_src_n8 src_n8 vee vee rppd w=4u l=16.73u b=0

* output pair
xq_pair_p1 col_p base_p tail_p vee npn13G2 Nx=1 ; sixteen instances for offset, 1.06 mA per emitter
xq_pair_p2 col_p base_p tail_p vee npn13G2 Nx=1
xq_pair_p3 col_p base_p tail_p vee npn13G2 Nx=1
xq_pair_p4 col_p base_p tail_p vee npn13G2 Nx=1
xq_pair_p5 col_p base_p tail_p vee npn13G2 Nx=1
xq_pair_p6 col_p base_p tail_p vee npn13G2 Nx=1
xq_pair_p7 col_p base_p tail_p vee npn13G2 Nx=1
xq_pair_p8 col_p base_p tail_p vee npn13G2 Nx=1
xq_pair_p9 col_p base_p tail_p vee npn13G2 Nx=1
xq_pair_p10 col_p base_p tail_p vee npn13G2 Nx=1
xq_pair_p11 col_p base_p tail_p vee npn13G2 Nx=1
xq_pair_p12 col_p base_p tail_p vee npn13G2 Nx=1
xq_pair_p13 col_p base_p tail_p vee npn13G2 Nx=1
xq_pair_p14 col_p base_p tail_p vee npn13G2 Nx=1
xq_pair_p15 col_p base_p tail_p vee npn13G2 Nx=1
xq_pair_p16 col_p base_p tail_p vee npn13G2 Nx=1
xq_pair_n1 col_n base_n tail_n vee npn13G2 Nx=1
xq_pair_n2 col_n base_n tail_n vee npn13G2 Nx=1
xq_pair_n3 col_n base_n tail_n vee npn13G2 Nx=1
xq_pair_n4 col_n base_n tail_n vee npn13G2 Nx=1
xq_pair_n5 col_n base_n tail_n vee npn13G2 Nx=1
xq_pair_n6 col_n base_n tail_n vee npn13G2 Nx=1
xq_pair_n7 col_n base_n tail_n vee npn13G2 Nx=1
xq_pair_n8 col_n base_n tail_n vee npn13G2 Nx=1
xq_pair_n9 col_n base_n tail_n vee npn13G2 Nx=1
xq_pair_n10 col_n base_n tail_n vee npn13G2 Nx=1
xq_pair_n11 col_n base_n tail_n vee npn13G2 Nx=1
xq_pair_n12 col_n base_n tail_n vee npn13G2 Nx=1
xq_pair_n13 col_n base_n tail_n vee npn13G2 Nx=1
xq_pair_n14 col_n base_n tail_n vee npn13G2 Nx=1
xq_pair_n15 col_n base_n tail_n vee npn13G2 Nx=1
xq_pair_n16 col_n base_n tail_n vee npn13G2 Nx=1
xr_deg tail_p tail_n vee rppd w=40u l=0.82u b=0
xc_deg tail_p tail_n cap_cmim w=16u l=16u

* tails
xq_tail_p1 tail_p ref_tail tail_p1 vee npn13G2 Nx=4
xq_tail_p2 tail_p ref_tail tail_p2 vee npn13G2 Nx=4
xq_tail_p3 tail_p ref_tail tail_p3 vee npn13G2 Nx=4
xq_tail_p4 tail_p ref_tail tail_p4 vee npn13G2 Nx=4
xq_tail_n1 tail_n ref_tail tail_n1 vee npn13G2 Nx=4
xq_tail_n2 tail_n ref_tail tail_n2 vee npn13G2 Nx=4
xq_tail_n3 tail_n ref_tail tail_n3 vee npn13G2 Nx=4
xq_tail_n4 tail_n ref_tail tail_n4 vee npn13G2 Nx=4
xr_tail_p1 tail_p1 vee vee rppd w=8u l=1.3u b=0
xr_tail_p2 tail_p2 vee vee rppd w=8u l=1.3u b=0
xr_tail_p3 tail_p3 vee vee rppd w=8u l=1.3u b=0
xr_tail_p4 tail_p4 vee vee rppd w=8u l=1.3u b=0
xr_tail_n1 tail_n1 vee vee rppd w=8u l=1.3u b=0
xr_tail_n2 tail_n2 vee vee rppd w=8u l=1.3u b=0
xr_tail_n3 tail_n3 vee vee rppd w=8u l=1.3u b=0
xr_tail_n4 tail_n4 vee vee rppd w=8u l=1.3u b=0

* cascodes and back-termination
* the cascode collectors cross over to make the driver non-inverting.
xq_casc_p out_n cb col_p vee npn13G2 Nx=8
xq_casc_n out_p cb col_n vee npn13G2 Nx=8
xr_term_p vcc out_p vee rppd w=24u l=4.35u b=0 ; wide for 17 mA
xr_term_n vcc out_n vee rppd w=24u l=4.35u b=0 ; wide for 17 mA

.ends lenmux_outdrv
