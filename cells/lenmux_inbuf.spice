.subckt lenmux_inbuf vcc vee in_p in_n out_p out_n ib

* local reference
* the pmos mirror conducts only late in a fast supply ramp. xm_kick passes xc_kick's
* charge into ref while vcc rises and blocks it while vcc falls, so the sources are
* nearly on when a 0.2 ns ramp ends, and ref is not pulled down at power-down, which
* would leave the gate-bias sink off under a high gcas. xr_kick gives the kick node its
* dc level and empties it between ramps. xc_start pulls ib down during the ramp; at
* 4 um it overdrives the sources by a third for a nanosecond after it.
xm_diode_ib ib ib vcc vcc sg13_hv_pmos w=20u l=1u ng=2 as=12p ad=6p ps=22.4u pd=1.2u
xc_start ib vee cap_cmim w=2u l=2u
xm_mirror_ref ref ib vcc vcc sg13_hv_pmos w=40u l=1u ng=4 as=18p ad=12p ps=24.4u pd=4.8u
xq_ref ref ref ref_e vee npn13G2 Nx=1
xr_ref ref_e vee vee rppd w=2u l=17.85u b=0
xc_kick vcc kick cap_cmim w=10u l=10u
xm_kick kick kick ref vee sg13_hv_nmos w=10u l=0.45u ng=2 as=6p ad=3p ps=12.4u pd=1.2u
xr_kick kick vee vee rppd w=0.5u l=20u b=0 ; 10 kohm, 1.5 ns with xc_kick

* cascode gate
* xc_gcas holds gcas at its drop below vcc through a fast ramp. xr_gcas alone charges
* the cascode gates too slowly for the sources to conduct when the ramp ends.
xr_gcas vcc gcas vee rppd w=1u l=7.98u b=0 ; 0.4 V, so the sources keep 0.5 V at slow_cold
xc_gcas vcc gcas cap_cmim w=8u l=8u
xm_diode_gcas gcas gcas gcas_m vee sg13_hv_nmos w=2u l=0.45u ng=1 as=1.2p ad=1.2p ps=5.2u pd=5.2u
xq_gcas gcas_m ref gcas_e vee npn13G2 Nx=1
xr_gcas_e gcas_e vee vee rppd w=2u l=17.85u b=0

* input termination
xr_term_p in_p ctr vee rppd w=6u l=0.885u b=0
xr_term_n in_n ctr vee rppd w=6u l=0.885u b=0
xc_ctr vcc ctr cap_cmim w=20u l=20u

* centre tap bias
* the tap sits at vcc - 0.40 and feeds the centre tap through 1 kohm, which keeps
* the follower bases at their working level when the pins are left undriven.
xr_tap vcc tap vee rppd w=1u l=7.42u b=0
xr_tap_ctr tap ctr vee rppd w=1u l=3.58u b=0
xc_tap vcc tap cap_cmim w=10u l=10u
xm_casc_tap tap gcas tap_m vee sg13_hv_nmos w=2u l=0.45u ng=1 as=1.2p ad=1.2p ps=5.2u pd=5.2u
xq_tap tap_m ref tap_e vee npn13G2 Nx=1
xr_tap_e tap_e vee vee rppd w=2u l=17.85u b=0

* followers
xr_col_p vcc col_p vee rppd w=8u l=0.885u b=0
xr_col_n vcc col_n vee rppd w=8u l=0.885u b=0
xq_ef_p1 col_p in_p ef_p vee npn13G2 Nx=2
xq_ef_p2 col_p in_p ef_p vee npn13G2 Nx=2
xq_ef_p3 col_p in_p ef_p vee npn13G2 Nx=2
xq_ef_p4 col_p in_p ef_p vee npn13G2 Nx=2
xq_ef_n1 col_n in_n ef_n vee npn13G2 Nx=2
xq_ef_n2 col_n in_n ef_n vee npn13G2 Nx=2
xq_ef_n3 col_n in_n ef_n vee npn13G2 Nx=2
xq_ef_n4 col_n in_n ef_n vee npn13G2 Nx=2

* level shift
* xr_shift_comp makes the bypassed shift a compensated divider. without it the
* bypass and the core's base capacitance leave a step of a few percent in the gain
* above 1 GHz that settles over tens of picoseconds. the bypass is sized for a flat
* step response midway between the corners, within 0.5 % of the step.
* each bypass has its bottom plate, the second terminal, on the follower emitter.
xr_shift_p ef_p out_p vee rppd w=16u l=2.97u b=0 ; wide for matching
xr_shift_n ef_n out_n vee rppd w=16u l=2.97u b=0 ; wide for matching
xc_shift_p out_p ef_p cap_cmim w=43u l=43u
xc_shift_n out_n ef_n cap_cmim w=43u l=43u
xr_shift_comp out_p out_n vee rppd w=1u l=13.35u b=0

* follower sources
* 0.4 V of emitter degeneration keeps a source mismatch to a small part of the shift
xm_casc_ef_p out_p gcas src_p vee sg13_hv_nmos w=40u l=0.45u ng=8 as=15p ad=12p ps=16u pd=4.8u ; wide for drain headroom at slow_cold
xm_casc_ef_n out_n gcas src_n vee sg13_hv_nmos w=40u l=0.45u ng=8 as=15p ad=12p ps=16u pd=4.8u ; wide for drain headroom at slow_cold
xq_src_p1 src_p ref src_p1 vee npn13G2 Nx=2
xq_src_p2 src_p ref src_p2 vee npn13G2 Nx=2
xq_src_p3 src_p ref src_p3 vee npn13G2 Nx=2
xq_src_p4 src_p ref src_p4 vee npn13G2 Nx=2
xq_src_n1 src_n ref src_n1 vee npn13G2 Nx=2
xq_src_n2 src_n ref src_n2 vee npn13G2 Nx=2
xq_src_n3 src_n ref src_n3 vee npn13G2 Nx=2
xq_src_n4 src_n ref src_n4 vee npn13G2 Nx=2
xr_src_p1 src_p1 vee vee rppd w=4u l=6.1u b=0
xr_src_p2 src_p2 vee vee rppd w=4u l=6.1u b=0
xr_src_p3 src_p3 vee vee rppd w=4u l=6.1u b=0
xr_src_p4 src_p4 vee vee rppd w=4u l=6.1u b=0
xr_src_n1 src_n1 vee vee rppd w=4u l=6.1u b=0
xr_src_n2 src_n2 vee vee rppd w=4u l=6.1u b=0
xr_src_n3 src_n3 vee vee rppd w=4u l=6.1u b=0
xr_src_n4 src_n4 vee vee rppd w=4u l=6.1u b=0

.ends lenmux_inbuf
