lenmux pam4 at 56 GBd, 160 symbols a path
.param rate=28e9
.include ../tests/cases/pam4_28g_160.spice
.include pam4_run.inc
.end
