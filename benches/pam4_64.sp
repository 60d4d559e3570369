lenmux pam4 at 64 GBd
.param rate=32e9
.include ../tests/cases/pam4_32g.spice
.include pam4_run.inc
.end
