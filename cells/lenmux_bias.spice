.subckt lenmux_bias vcc vee iref ib_inbufa ib_inbufb ib_core ib_clkamp ib_outdrv ib_ofsa ib_ofsb ib_dcc
* the reference current runs down a two-diode stack. The lower diode is the
* master of every mirror, and the pin itself holds the nmos cascode gates.
xq_stack iref iref stack_e vee npn13G2 Nx=1
xr_stack stack_e mid vee rppd w=1u l=11.3u b=0 ; lifts the gate line so each mirror keeps 0.6 V
xq_master mid mid base_e vee npn13G2 Nx=1
xr_master base_e vee vee rppd w=1u l=7.4u b=0 ; 0.2 V of degeneration holds the mirrors to 1 %

* one mirrored current per block
xq_inbufa inbufa_c mid inbufa_e vee npn13G2 Nx=1
xr_inbufa inbufa_e vee vee rppd w=1u l=7.4u b=0
xm_inbufa ib_inbufa iref inbufa_c vee sg13_hv_nmos w=4u l=0.6u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

xq_inbufb inbufb_c mid inbufb_e vee npn13G2 Nx=1
xr_inbufb inbufb_e vee vee rppd w=1u l=7.4u b=0
xm_inbufb ib_inbufb iref inbufb_c vee sg13_hv_nmos w=4u l=0.6u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

xq_core core_c mid core_e vee npn13G2 Nx=1
xr_core core_e vee vee rppd w=1u l=7.4u b=0
xm_core ib_core iref core_c vee sg13_hv_nmos w=4u l=0.6u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

xq_clkamp clkamp_c mid clkamp_e vee npn13G2 Nx=1
xr_clkamp clkamp_e vee vee rppd w=1u l=7.4u b=0
xm_clkamp ib_clkamp iref clkamp_c vee sg13_hv_nmos w=4u l=0.6u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

xq_outdrv outdrv_c mid outdrv_e vee npn13G2 Nx=1
xr_outdrv outdrv_e vee vee rppd w=1u l=7.4u b=0
xm_outdrv ib_outdrv iref outdrv_c vee sg13_hv_nmos w=4u l=0.6u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

xq_ofsa ofsa_c mid ofsa_e vee npn13G2 Nx=1
xr_ofsa ofsa_e vee vee rppd w=1u l=7.4u b=0
xm_ofsa ib_ofsa iref ofsa_c vee sg13_hv_nmos w=4u l=0.6u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

xq_ofsb ofsb_c mid ofsb_e vee npn13G2 Nx=1
xr_ofsb ofsb_e vee vee rppd w=1u l=7.4u b=0
xm_ofsb ib_ofsb iref ofsb_c vee sg13_hv_nmos w=4u l=0.6u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

xq_dcc dcc_c mid dcc_e vee npn13G2 Nx=1
xr_dcc dcc_e vee vee rppd w=1u l=7.4u b=0
xm_dcc ib_dcc iref dcc_c vee sg13_hv_nmos w=4u l=0.6u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
.ends lenmux_bias
