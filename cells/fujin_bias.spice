* fujin_bias

.subckt fujin_bias vdd vss iptat vbn vb_hbt vbp_dac ibias_cmp

* iptat input, cascoded diode stack
xn_in vbn vbn vss vss sg13_lv_nmos w=2u l=4u ng=1 m=5 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; 1 uA a unit, the buffer sinks share vbn
xn_incas iptat iptat vbn vss sg13_lv_nmos w=2u l=1u ng=1 m=5 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; sets the cascode gates one V_GS above vbn

* HBT reference, 5 uA into four units
xn_hbt hbt_x vbn vss vss sg13_lv_nmos w=2u l=4u ng=1 m=5 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xn_hbtcas hbt_d iptat hbt_x vss sg13_lv_nmos w=2u l=1u ng=1 m=5 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xp_hbtd hbt_d hbt_d vdd vdd sg13_lv_pmos w=4u l=2u ng=1 m=2 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xp_hbt vb_hbt hbt_d vdd vdd sg13_lv_pmos w=4u l=2u ng=1 m=2 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; plain, only 0.31 V across it at slow
xq_ref0 vb_hbt vb_hbt vss vss npn13G2 Nx=1 ; 1.25 uA a unit, so the 16-unit halves run 20 uA
xq_ref1 vb_hbt vb_hbt vss vss npn13G2 Nx=1
xq_ref2 vb_hbt vb_hbt vss vss npn13G2 Nx=1
xq_ref3 vb_hbt vb_hbt vss vss npn13G2 Nx=1
xc_hbt vb_hbt vss cap_cmim w=20u l=20u ; 0.6 pF, holds vb_hbt against RF through R_B

* DAC reference, 10 uA into 110 units
xn_dac dac_x vbn vss vss sg13_lv_nmos w=2u l=4u ng=1 m=10 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; twice the other branches, for the 15 pF of unit gates after a power-up
xn_daccas vbp_dac iptat dac_x vss sg13_lv_nmos w=2u l=1u ng=1 m=10 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xp_dacd vbp_dac vbp_dac vdd vdd sg13_lv_pmos w=4u l=4u ng=1 m=110 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; the DAC unit, so one unit carries 10 uA / 110 = 91 nA
xc_dac vbp_dac vdd cap_cmim w=10u l=10u

* comparator bias, 5 uA sunk from its diode
xn_cmp ibias_cmp vbn vss vss sg13_lv_nmos w=2u l=4u ng=1 m=5 as=0.68p ad=0.68p ps=4.68u pd=4.68u

.ends fujin_bias
