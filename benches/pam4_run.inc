* the pam4 and pam4_64 decks: rate and pattern come from the deck
.include cells.inc
.include ../build/probes/vce_save.inc

.include pam4_stimulus.inc

.control
set num_threads=1

* run 1: power-up and power-down, inputs and clock static
alterparam step_time=1
alterparam clock_start=1
reset
* a 5 ps step limit, because with 20 ps the 0.2 ns ramp at ff, 3.135 V and 85 C
* stopped on a timestep too small in the bias stack
tran 5p 9.6n 0 5p
.endc

.include ../build/probes/vce_max.inc
.include ../build/probes/vbc_classes.inc

.include pam4_delays.inc

.include ../build/probes/vce_max.inc
.include ../build/probes/vbc_classes.inc

.include pam4_pattern.inc

.include ../build/probes/vce_max.inc
.include ../build/probes/vbc_classes.inc
