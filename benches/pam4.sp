lenmux pam4 at 56 GBd
.param rate=28e9
.include ../tests/cases/pam4_28g.spice
.include pam4_run.inc
.end
