* a follower into a tail, for the probe tests
.subckt lenmux_leaf vcc vee in out gain=1
XQ_EF_P vcc in out vee npn13G2 Nx=2 ; upper case on purpose
xq_tail_1 out bias vee vee npn13G2 Nx=1
xr_bias vcc bias vee rppd w=1u l=2u $ an inline comment of the other kind
.ends lenmux_leaf
