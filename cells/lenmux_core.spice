.subckt lenmux_core vcc vee ina_p ina_n inb_p inb_n ck_p ck_n out_p out_n ofsa_p ofsa_n ofsb_p ofsb_n tail_bias casc_base
* the technique that sets this selector apart is its single-rail level plan. every
* level is referred to vcc by whole V_BE drops and rppd drops that carry mirrored
* currents, and each HBT's Vce is set by resistor drops alone

* output loads and cascodes
xr_load_p vcc out_p vee rppd w=10u l=1.66u b=0
xr_load_n vcc out_n vee rppd w=10u l=1.66u b=0
xq_casc_p out_p casc_base sum_p vee npn13G2 Nx=4
xq_casc_n out_n casc_base sum_n vee npn13G2 Nx=4
xc_load_p vcc out_p cap_cmim w=2.6u l=2.6u ; about 10 fF, holds the step overshoot near 10 %
xc_load_n vcc out_n cap_cmim w=2.6u l=2.6u

* dummy loads and cascodes
xr_load_dummy_p vcc dummy_p vee rppd w=10u l=1.66u b=0
xr_load_dummy_n vcc dummy_n vee rppd w=10u l=1.66u b=0
xq_casc_dummy_p dummy_p casc_base dummy_sum_p vee npn13G2 Nx=4
xq_casc_dummy_n dummy_n casc_base dummy_sum_n vee npn13G2 Nx=4
xc_load_dummy_p vcc dummy_p cap_cmim w=2.6u l=2.6u ; as the output's, so the dummy path mirrors it
xc_load_dummy_n vcc dummy_n cap_cmim w=2.6u l=2.6u

* cell a quad
xq_quad_a1 sum_n ck_p col_a_p vee npn13G2 Nx=4
xq_quad_a2 sum_p ck_p col_a_n vee npn13G2 Nx=4
xq_quad_dummy_a1 dummy_sum_n ck_n col_a_p vee npn13G2 Nx=4
xq_quad_dummy_a2 dummy_sum_p ck_n col_a_n vee npn13G2 Nx=4

* cell b quad
xq_quad_b1 sum_n ck_n col_b_p vee npn13G2 Nx=4
xq_quad_b2 sum_p ck_n col_b_n vee npn13G2 Nx=4
xq_quad_dummy_b1 dummy_sum_n ck_p col_b_p vee npn13G2 Nx=4
xq_quad_dummy_b2 dummy_sum_p ck_p col_b_n vee npn13G2 Nx=4

* cell a data pair
* no cap_cmim across the degeneration, because the offset dac, the tails and about
* 20 fF of drawn wiring on each split-tail node already lift the gain above 20 GHz
xq_data_a1p col_a_p ina_p ofsa_p vee npn13G2 Nx=1 ; eight single emitters a side for offset
xq_data_a2p col_a_p ina_p ofsa_p vee npn13G2 Nx=1
xq_data_a3p col_a_p ina_p ofsa_p vee npn13G2 Nx=1
xq_data_a4p col_a_p ina_p ofsa_p vee npn13G2 Nx=1
xq_data_a5p col_a_p ina_p ofsa_p vee npn13G2 Nx=1
xq_data_a6p col_a_p ina_p ofsa_p vee npn13G2 Nx=1
xq_data_a7p col_a_p ina_p ofsa_p vee npn13G2 Nx=1
xq_data_a8p col_a_p ina_p ofsa_p vee npn13G2 Nx=1
xq_data_a1n col_a_n ina_n ofsa_n vee npn13G2 Nx=1
xq_data_a2n col_a_n ina_n ofsa_n vee npn13G2 Nx=1
xq_data_a3n col_a_n ina_n ofsa_n vee npn13G2 Nx=1
xq_data_a4n col_a_n ina_n ofsa_n vee npn13G2 Nx=1
xq_data_a5n col_a_n ina_n ofsa_n vee npn13G2 Nx=1
xq_data_a6n col_a_n ina_n ofsa_n vee npn13G2 Nx=1
xq_data_a7n col_a_n ina_n ofsa_n vee npn13G2 Nx=1
xq_data_a8n col_a_n ina_n ofsa_n vee npn13G2 Nx=1
xr_deg_a ofsa_p ofsa_n vee rppd w=2u l=0.9u b=0 ; short, so that lift stays under 0.7 dB to 28 GHz

* cell b data pair
xq_data_b1p col_b_p inb_p ofsb_p vee npn13G2 Nx=1
xq_data_b2p col_b_p inb_p ofsb_p vee npn13G2 Nx=1
xq_data_b3p col_b_p inb_p ofsb_p vee npn13G2 Nx=1
xq_data_b4p col_b_p inb_p ofsb_p vee npn13G2 Nx=1
xq_data_b5p col_b_p inb_p ofsb_p vee npn13G2 Nx=1
xq_data_b6p col_b_p inb_p ofsb_p vee npn13G2 Nx=1
xq_data_b7p col_b_p inb_p ofsb_p vee npn13G2 Nx=1
xq_data_b8p col_b_p inb_p ofsb_p vee npn13G2 Nx=1
xq_data_b1n col_b_n inb_n ofsb_n vee npn13G2 Nx=1
xq_data_b2n col_b_n inb_n ofsb_n vee npn13G2 Nx=1
xq_data_b3n col_b_n inb_n ofsb_n vee npn13G2 Nx=1
xq_data_b4n col_b_n inb_n ofsb_n vee npn13G2 Nx=1
xq_data_b5n col_b_n inb_n ofsb_n vee npn13G2 Nx=1
xq_data_b6n col_b_n inb_n ofsb_n vee npn13G2 Nx=1
xq_data_b7n col_b_n inb_n ofsb_n vee npn13G2 Nx=1
xq_data_b8n col_b_n inb_n ofsb_n vee npn13G2 Nx=1
xr_deg_b ofsb_p ofsb_n vee rppd w=2u l=0.9u b=0

* cell a split tails
* 0.25 V of degeneration holds a 10 % area draw to about 1.4 % of an instance's
* current, and the tail still keeps 0.45 V at slow_cold
xq_tail_a1p ofsa_p tail_bias deg_a1p vee npn13G2 Nx=1
xq_tail_a2p ofsa_p tail_bias deg_a2p vee npn13G2 Nx=1
xq_tail_a3p ofsa_p tail_bias deg_a3p vee npn13G2 Nx=1
xq_tail_a4p ofsa_p tail_bias deg_a4p vee npn13G2 Nx=1
xq_tail_a5p ofsa_p tail_bias deg_a5p vee npn13G2 Nx=1
xq_tail_a6p ofsa_p tail_bias deg_a6p vee npn13G2 Nx=1
xq_tail_a7p ofsa_p tail_bias deg_a7p vee npn13G2 Nx=1
xq_tail_a8p ofsa_p tail_bias deg_a8p vee npn13G2 Nx=1
xr_tail_a1p deg_a1p vee vee rppd w=2u l=3.59u b=0
xr_tail_a2p deg_a2p vee vee rppd w=2u l=3.59u b=0
xr_tail_a3p deg_a3p vee vee rppd w=2u l=3.59u b=0
xr_tail_a4p deg_a4p vee vee rppd w=2u l=3.59u b=0
xr_tail_a5p deg_a5p vee vee rppd w=2u l=3.59u b=0
xr_tail_a6p deg_a6p vee vee rppd w=2u l=3.59u b=0
xr_tail_a7p deg_a7p vee vee rppd w=2u l=3.59u b=0
xr_tail_a8p deg_a8p vee vee rppd w=2u l=3.59u b=0
xq_tail_a1n ofsa_n tail_bias deg_a1n vee npn13G2 Nx=1
xq_tail_a2n ofsa_n tail_bias deg_a2n vee npn13G2 Nx=1
xq_tail_a3n ofsa_n tail_bias deg_a3n vee npn13G2 Nx=1
xq_tail_a4n ofsa_n tail_bias deg_a4n vee npn13G2 Nx=1
xq_tail_a5n ofsa_n tail_bias deg_a5n vee npn13G2 Nx=1
xq_tail_a6n ofsa_n tail_bias deg_a6n vee npn13G2 Nx=1
xq_tail_a7n ofsa_n tail_bias deg_a7n vee npn13G2 Nx=1
xq_tail_a8n ofsa_n tail_bias deg_a8n vee npn13G2 Nx=1
xr_tail_a1n deg_a1n vee vee rppd w=2u l=3.59u b=0
xr_tail_a2n deg_a2n vee vee rppd w=2u l=3.59u b=0
xr_tail_a3n deg_a3n vee vee rppd w=2u l=3.59u b=0
xr_tail_a4n deg_a4n vee vee rppd w=2u l=3.59u b=0
xr_tail_a5n deg_a5n vee vee rppd w=2u l=3.59u b=0
xr_tail_a6n deg_a6n vee vee rppd w=2u l=3.59u b=0
xr_tail_a7n deg_a7n vee vee rppd w=2u l=3.59u b=0
xr_tail_a8n deg_a8n vee vee rppd w=2u l=3.59u b=0

* cell b split tails
xq_tail_b1p ofsb_p tail_bias deg_b1p vee npn13G2 Nx=1
xq_tail_b2p ofsb_p tail_bias deg_b2p vee npn13G2 Nx=1
xq_tail_b3p ofsb_p tail_bias deg_b3p vee npn13G2 Nx=1
xq_tail_b4p ofsb_p tail_bias deg_b4p vee npn13G2 Nx=1
xq_tail_b5p ofsb_p tail_bias deg_b5p vee npn13G2 Nx=1
xq_tail_b6p ofsb_p tail_bias deg_b6p vee npn13G2 Nx=1
xq_tail_b7p ofsb_p tail_bias deg_b7p vee npn13G2 Nx=1
xq_tail_b8p ofsb_p tail_bias deg_b8p vee npn13G2 Nx=1
xr_tail_b1p deg_b1p vee vee rppd w=2u l=3.59u b=0
xr_tail_b2p deg_b2p vee vee rppd w=2u l=3.59u b=0
xr_tail_b3p deg_b3p vee vee rppd w=2u l=3.59u b=0
xr_tail_b4p deg_b4p vee vee rppd w=2u l=3.59u b=0
xr_tail_b5p deg_b5p vee vee rppd w=2u l=3.59u b=0
xr_tail_b6p deg_b6p vee vee rppd w=2u l=3.59u b=0
xr_tail_b7p deg_b7p vee vee rppd w=2u l=3.59u b=0
xr_tail_b8p deg_b8p vee vee rppd w=2u l=3.59u b=0
xq_tail_b1n ofsb_n tail_bias deg_b1n vee npn13G2 Nx=1
xq_tail_b2n ofsb_n tail_bias deg_b2n vee npn13G2 Nx=1
xq_tail_b3n ofsb_n tail_bias deg_b3n vee npn13G2 Nx=1
xq_tail_b4n ofsb_n tail_bias deg_b4n vee npn13G2 Nx=1
xq_tail_b5n ofsb_n tail_bias deg_b5n vee npn13G2 Nx=1
xq_tail_b6n ofsb_n tail_bias deg_b6n vee npn13G2 Nx=1
xq_tail_b7n ofsb_n tail_bias deg_b7n vee npn13G2 Nx=1
xq_tail_b8n ofsb_n tail_bias deg_b8n vee npn13G2 Nx=1
xr_tail_b1n deg_b1n vee vee rppd w=2u l=3.59u b=0
xr_tail_b2n deg_b2n vee vee rppd w=2u l=3.59u b=0
xr_tail_b3n deg_b3n vee vee rppd w=2u l=3.59u b=0
xr_tail_b4n deg_b4n vee vee rppd w=2u l=3.59u b=0
xr_tail_b5n deg_b5n vee vee rppd w=2u l=3.59u b=0
xr_tail_b6n deg_b6n vee vee rppd w=2u l=3.59u b=0
xr_tail_b7n deg_b7n vee vee rppd w=2u l=3.59u b=0
xr_tail_b8n deg_b8n vee vee rppd w=2u l=3.59u b=0

* tail reference
* two replicas of a tail instance, each with its own emitter resistor, so the tails
* copy 1 mA at their own density and their base currents cost only 2 to 5 %
xq_tail_ref1 tail_bias tail_bias deg_ref1 vee npn13G2 Nx=1
xr_tail_ref1 deg_ref1 vee vee rppd w=2u l=3.59u b=0
xq_tail_ref2 tail_bias tail_bias deg_ref2 vee npn13G2 Nx=1
xr_tail_ref2 deg_ref2 vee vee rppd w=2u l=3.59u b=0
.ends lenmux_core
