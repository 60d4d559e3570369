.subckt lenmux vcc vee ina_p ina_n inb_p inb_n ck_p ck_n out_p out_n iref
+ ofsa0 ofsa1 ofsa2 ofsa3 ofsa4 ofsb0 ofsb1 ofsb2 ofsb3 ofsb4 dcc0 dcc1 dcc2 dcc3 dcc4
xbias vcc vee iref ib_inbufa ib_inbufb ib_core ib_clkamp ib_outdrv ib_ofsa ib_ofsb ib_dcc lenmux_bias

xinbuf_a vcc vee ina_p ina_n da_p da_n ib_inbufa lenmux_inbuf
xinbuf_b vcc vee inb_p inb_n db_p db_n ib_inbufb lenmux_inbuf
xclkamp vcc vee ck_p ck_n ckq_p ckq_n dcc_p dcc_n ib_clkamp lenmux_clkamp
xcore vcc vee da_p da_n db_p db_n ckq_p ckq_n core_p core_n ofsa_p ofsa_n ofsb_p ofsb_n core_tail_bias core_casc_base lenmux_core
xcore_bias vcc vee ib_core core_tail_bias core_casc_base lenmux_core_bias
xoutdrv vcc vee core_p core_n out_p out_n ib_outdrv lenmux_outdrv

* trim dacs
* the offset dacs' reference runs at eight times a bit's density, so their step at the
* output holds over temperature. with 4 um start capacitors their bits saw 1.39 V
* after a fast_hot supply ramp, and 8.4 um ones stopped that run on a timestep.
xofsa vcc vee ib_ofsa ofsa0 ofsa1 ofsa2 ofsa3 ofsa4 ofsa_p ofsa_n lenmux_idac unit=12u ratio=8 start=6u
xofsb vcc vee ib_ofsb ofsb0 ofsb1 ofsb2 ofsb3 ofsb4 ofsb_p ofsb_n lenmux_idac unit=12u ratio=8 start=6u
xdcc vcc vee ib_dcc dcc0 dcc1 dcc2 dcc3 dcc4 dcc_p dcc_n lenmux_idac unit=32u

* wiring between blocks
xc_w_ck_p ck_p vee cparasitic c=5f ; clock pad to the clock amplifier's termination, about 30 um
xc_w_ck_n ck_n vee cparasitic c=5f
xc_w_ckq_p ckq_p vee cparasitic c=5f ; clock amplifier to the core, about 50 um
xc_w_ckq_n ckq_n vee cparasitic c=5f
xc_w_ina_p ina_p vee cparasitic c=15f ; pad to the input buffer's termination, about 150 um
xc_w_ina_n ina_n vee cparasitic c=15f
xc_w_inb_p inb_p vee cparasitic c=15f
xc_w_inb_n inb_n vee cparasitic c=15f
xc_w_da_p da_p vee cparasitic c=15f ; input buffer to the core data bases, about 150 um
xc_w_da_n da_n vee cparasitic c=15f
xc_w_db_p db_p vee cparasitic c=15f
xc_w_db_n db_n vee cparasitic c=15f
xc_w_core_p core_p vee cparasitic c=15f ; core loads to the driver's followers, about 150 um
xc_w_core_n core_n vee cparasitic c=15f
xc_w_out_p out_p vee cparasitic c=15f ; driver to the output pad, about 150 um
xc_w_out_n out_n vee cparasitic c=15f
xc_w_ofsa_p ofsa_p vee cparasitic c=5f ; split tails to the offset dacs
xc_w_ofsa_n ofsa_n vee cparasitic c=5f
xc_w_ofsb_p ofsb_p vee cparasitic c=5f
xc_w_ofsb_n ofsb_n vee cparasitic c=5f
xc_w_core_tail_bias core_tail_bias vee cparasitic c=5f ; core bias to the tail reference, about 50 um
xc_w_core_casc_base core_casc_base vee cparasitic c=5f ; core bias to both cascode rows, about 50 um
.ends lenmux
