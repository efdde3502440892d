* fujin_ztc

.subckt fujin_ztc vdd vss vbn vbz

* PTAT reference for the sense transistor
xn_ref ctl vbn vss vss sg13_lv_nmos w=2u l=4u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; one bias unit, 1 uA at 27 C, also slews ctl at start-up
xp_refd col col vdd vdd sg13_lv_pmos w=1u l=2u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; 1:3 against xp_ref, so xq_sense runs a third of the unit
xp_ref ctl col vdd vdd sg13_lv_pmos w=1u l=2u ng=1 m=3 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; small gates keep the col pole above 10 MHz

* V_BE across the resistor
* The unit current falls by about a fifth from -40 to 85 C, because the followers' 1/g_m rises
* by as much and the ccode step is I_unit/g_m. xq_diode carries the PTAT share, a third of the
* sense current through the 1:3 emitter area, which leaves it near a tenth of the total.
* The kit's 5-terminal npn13G2 with its thermal node on vss leaves out a self-heating of a few uK.
* With the 4-terminal one the thermal node of xq_diode turned NaN in a search at ss and 85 C.
xq_sense col base vss vss vss npn13G2_5t Nx=3 ; three emitters, so the diode's share is set by area and not by a wider mirror
xq_diode base base vss vss vss npn13G2_5t Nx=1
xr_vbe base vss vss rppd w=0.5u l=160u b=5 ; 490 kohm, V_BE / R of 1.25 uA against 0.12 uA PTAT at 27 C

* loop control and output copy
* The diode's small share raises the loop gain about 2.5 times, so xp_ctl and xp_out are
* degenerated. Their resistors cut g_m by half and leave xp_ctl 0.25 V of V_SD at slow and -40 C.
xr_ctl vdd src_ctl vdd rppd w=0.5u l=150u b=0 ; 76 kohm, 0.1 V at 1.4 uA
xp_ctl base ctl src_ctl vdd sg13_lv_pmos w=8u l=4u ng=1 m=1 as=2.72p ad=2.72p ps=16.7u pd=16.7u ; wide for a low saturation voltage, about 0.13 V at slow and -40 C
xc_loop ctl vss cap_cmim w=52u l=52u ; 4.1 pF, the dominant pole; to vss so that ctl starts low and the loop starts within 0.5 us
xr_out vdd src_out vdd rppd w=0.5u l=150u b=0
xp_out vbz ctl src_out vdd sg13_lv_pmos w=8u l=4u ng=1 m=1 as=2.72p ad=2.72p ps=16.7u pd=16.7u ; same as xp_ctl, l 4u against its higher V_SD
xn_out vbz vbz vss vss sg13_lv_nmos w=2u l=4u ng=1 m=18 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; 18 units keep the buffer's trim unit near 92 nA at 27 C

.ends fujin_ztc
