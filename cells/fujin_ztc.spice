* fujin_ztc

.subckt fujin_ztc vdd vss vbn vbz

* PTAT reference for the sense transistor
xn_ref ctl vbn vss vss sg13_lv_nmos w=2u l=4u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; one bias unit, 1 uA at 27 C
xp_refd col col vdd vdd sg13_lv_pmos w=1u l=2u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; 1:3 against xp_ref, so the HBTs run a third of the unit
xp_ref ctl col vdd vdd sg13_lv_pmos w=1u l=2u ng=1 m=3 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; small gates keep the col pole above 10 MHz

* V_BE across the resistor
* xq_diode carries the PTAT share of the output. It and xq_sense are separate instances, because
* their area ratio sets that share.
* The kit's 5-terminal npn13G2 with its thermal node on vss leaves out a self-heating of a few uK.
* With the 4-terminal one the thermal node of xq_diode turned NaN in a search at ss and 85 C.
xq_sense col base vss vss vss npn13G2_5t Nx=1
xq_diode base base vss vss vss npn13G2_5t Nx=1
xr_vbe base vss vss rppd w=0.5u l=190u b=9 ; 1 Mohm, V_BE / R of 0.6 uA against 0.4 uA PTAT flattens the sum

* loop control and output copy
xp_ctl base ctl vdd vdd sg13_lv_pmos w=4u l=4u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; weak inversion, saturated with the 0.22 V left at slow
xc_loop ctl vdd cap_cmim w=40u l=40u ; 2.4 pF, the dominant pole; phase margin near 70 degrees at every corner
xp_out vbz ctl vdd vdd sg13_lv_pmos w=4u l=4u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; same as xp_ctl, l 4u against its higher V_SD
xn_out vbz vbz vss vss sg13_lv_nmos w=2u l=4u ng=1 m=14 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; the buffer's trim unit, about 71 nA each at 27 C

.ends fujin_ztc
