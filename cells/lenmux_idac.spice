.subckt lenmux_idac vcc vee ib d0 d1 d2 d3 d4 out_p out_n unit=5.5u ratio=1 start=4u

* bias input mirror
* the reference leg runs at eight units times ratio, so its pmos width follows both.
* short channels and xc_start turn the mirror on within a fast supply ramp, and the
* diode is 2.2 % wide to offset the higher vds of the reference leg. a wider mirror
* needs a larger xc_start, because its gate follows vcc up and leaves the bits off just
* after the ramp.
xm_bias_in ib ib vcc vcc sg13_hv_pmos w=20.45u l=0.5u ng=2 as=6.953p ad=3.8855p ps=42.26u pd=21.21u
xc_start ib vee cap_cmim w={start} l={start}
xm_bias_ref bit_bias ib vcc vcc sg13_hv_pmos w={1.6*unit*ratio} l=0.5u ng={2*ratio}
+ as={0.8*unit*(0.68e-6+(ratio-1)*0.38e-6)} ad={0.8*unit*ratio*0.38e-6}
+ ps={4*(0.8*unit+0.34e-6)+(ratio-1)*2*(0.8*unit+0.38e-6)} pd={ratio*2*(0.8*unit+0.38e-6)}

* bit reference
* each bit's emitter drop is 0.12 V at 27 C. the reference runs at ratio times a bit's
* current density, so V_T ln(ratio) and the extra drop on the reference's emitter
* resistance (the model's 28.5 ohm) make up part of it. like the emitter resistance of
* the core and output pairs, V_T/I plus the model's resistance, that part rises with
* temperature, so the dac's step at the output holds while their gain falls. ratio 1
* gives a current that holds over temperature. resistor lengths scale as 1/unit, and
* the always-on switch matches the drop of the bit switches, whose widths follow their
* currents.
xq_ref bit_bias bit_bias deg_ref vee npn13G2 Nx=1
xr_ref deg_ref switch_ref vee rppd w={ratio*1u} l={((0.12-0.02586*ln(ratio)-28.5*8*unit*(ratio-1))/(8*unit)-68.6)*3.892e-9} b=0
xm_switch_ref switch_ref vcc vee vee sg13_hv_nmos w={20u*ratio} l=0.45u ng={2*ratio}
+ as={10e-6*(0.68e-6+(ratio-1)*0.38e-6)} ad={10e-6*ratio*0.38e-6}
+ ps={4*10.34e-6+(ratio-1)*20.76e-6} pd={ratio*20.76e-6}
xc_ref bit_bias vee cap_cmim w=3u l=3u ; small, so the bits conduct by the end of a fast supply ramp

* complements
xm_inv0_p d0_n d0 vcc vcc sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm_inv0_n d0_n d0 vee vee sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm_inv1_p d1_n d1 vcc vcc sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm_inv1_n d1_n d1 vee vee sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm_inv2_p d2_n d2 vcc vcc sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm_inv2_n d2_n d2 vee vee sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm_inv3_p d3_n d3 vcc vcc sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm_inv3_n d3_n d3 vee vee sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm_inv4_p d4_n d4 vcc vcc sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm_inv4_n d4_n d4 vee vee sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* bit sources to out_p
* one emitter per eight units keeps the capacitance on the split tails low. bits 0
* to 2 run at 1/8 to 1/2 of that density, so their resistors also take the V_T ln 8
* to V_T ln 2 that their V_BE falls short, sized at 45 C to split the error over
* temperature
xq_bit0_p out_p bit_bias deg0_p vee npn13G2 Nx=1
xr_bit0_p deg0_p switch0_p vee rppd w=1u l={(0.1770/unit-68.6)*3.892e-9} b=0
xm_switch0_p switch0_p d0 vee vee sg13_hv_nmos w=2.5u l=0.45u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
xq_bit1_p out_p bit_bias deg1_p vee npn13G2 Nx=1
xr_bit1_p deg1_p switch1_p vee rppd w=1u l={(0.0790/unit-68.6)*3.892e-9} b=0
xm_switch1_p switch1_p d1 vee vee sg13_hv_nmos w=5u l=0.45u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
xq_bit2_p out_p bit_bias deg2_p vee npn13G2 Nx=1
xr_bit2_p deg2_p switch2_p vee rppd w=1u l={(0.03475/unit-68.6)*3.892e-9} b=0
xm_switch2_p switch2_p d2 vee vee sg13_hv_nmos w=10u l=0.45u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xq_bit3_p out_p bit_bias deg3_p vee npn13G2 Nx=1
xr_bit3_p deg3_p switch3_p vee rppd w=1u l={(0.015/unit-68.6)*3.892e-9} b=0
xm_switch3_p switch3_p d3 vee vee sg13_hv_nmos w=20u l=0.45u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u
xq_bit4a_p out_p bit_bias deg4a_p vee npn13G2 Nx=1
xr_bit4a_p deg4a_p switch4_p vee rppd w=1u l={(0.015/unit-68.6)*3.892e-9} b=0
xq_bit4b_p out_p bit_bias deg4b_p vee npn13G2 Nx=1
xr_bit4b_p deg4b_p switch4_p vee rppd w=1u l={(0.015/unit-68.6)*3.892e-9} b=0
xm_switch4_p switch4_p d4 vee vee sg13_hv_nmos w=40u l=0.45u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u

* bit sources to out_n
xq_bit0_n out_n bit_bias deg0_n vee npn13G2 Nx=1
xr_bit0_n deg0_n switch0_n vee rppd w=1u l={(0.1770/unit-68.6)*3.892e-9} b=0
xm_switch0_n switch0_n d0_n vee vee sg13_hv_nmos w=2.5u l=0.45u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
xq_bit1_n out_n bit_bias deg1_n vee npn13G2 Nx=1
xr_bit1_n deg1_n switch1_n vee rppd w=1u l={(0.0790/unit-68.6)*3.892e-9} b=0
xm_switch1_n switch1_n d1_n vee vee sg13_hv_nmos w=5u l=0.45u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
xq_bit2_n out_n bit_bias deg2_n vee npn13G2 Nx=1
xr_bit2_n deg2_n switch2_n vee rppd w=1u l={(0.03475/unit-68.6)*3.892e-9} b=0
xm_switch2_n switch2_n d2_n vee vee sg13_hv_nmos w=10u l=0.45u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xq_bit3_n out_n bit_bias deg3_n vee npn13G2 Nx=1
xr_bit3_n deg3_n switch3_n vee rppd w=1u l={(0.015/unit-68.6)*3.892e-9} b=0
xm_switch3_n switch3_n d3_n vee vee sg13_hv_nmos w=20u l=0.45u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u
xq_bit4a_n out_n bit_bias deg4a_n vee npn13G2 Nx=1
xr_bit4a_n deg4a_n switch4_n vee rppd w=1u l={(0.015/unit-68.6)*3.892e-9} b=0
xq_bit4b_n out_n bit_bias deg4b_n vee npn13G2 Nx=1
xr_bit4b_n deg4b_n switch4_n vee rppd w=1u l={(0.015/unit-68.6)*3.892e-9} b=0
xm_switch4_n switch4_n d4_n vee vee sg13_hv_nmos w=40u l=0.45u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u
.ends lenmux_idac
