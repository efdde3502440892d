* fujin_comparator

.subckt fujin_comparator vdd vss in_p in_n ibias pre_en strobe cmp

* enable
xen_n  pre_en_b pre_en vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xen_p  pre_en_b pre_en vdd vdd sg13_lv_pmos w=1u   l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* bias
* While pre_en is low, xpu lifts the gate line to vdd and the gate leaves ibias open, so the
* diode and the tail are off.
xbd    nb nb vdd vdd sg13_lv_pmos w=20u l=1u ng=2 as=6.8p ad=6.8p ps=41.4u pd=41.4u ; weak inversion, V_DSAT 0.10 V for the tail at slow
xtg_n  nb pre_en   ibias vss sg13_lv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xtg_p  nb pre_en_b ibias vdd sg13_lv_pmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xpu    nb pre_en vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* preamp
xtail  cs nb vdd vdd sg13_lv_pmos w=20u l=1u ng=2 m=4 as=6.8p ad=6.8p ps=41.4u pd=41.4u ; 4 x 5 uA at 27 C
* The pair's well is tied to cs, and cs floats while pre_en is low. That keeps the gates in
* depletion (0.38 pF a side on the sense nodes); cs on vss puts them in accumulation (up to 1.4 pF).
xin_p pa_cascode in_p cs cs sg13_lv_pmos w=200u l=1u ng=20 as=37.4p ad=37.4p ps=227u pd=227u ; 200 um^2, 0.16 mV Vt sigma, gm/Id near 27
xin_n pb_cascode in_n cs cs sg13_lv_pmos w=200u l=1u ng=20 as=37.4p ad=37.4p ps=227u pd=227u
xcas_a pa vss pa_cascode cs sg13_lv_pmos w=20u l=0.5u ng=2 as=6.8p ad=6.8p ps=41.4u pd=41.4u ; gate on vss, pair's Miller gain near one
xcas_b pb vss pb_cascode cs sg13_lv_pmos w=20u l=0.5u ng=2 as=6.8p ad=6.8p ps=41.4u pd=41.4u
* Left floating while pre_en is low, the cascode nodes made the cal bench's operating point
* fail for one sample at fast, so keepers hold them at vss.
xkp_a pa_cascode pre_en_b vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xkp_b pb_cascode pre_en_b vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xrl_a pa vss vss rppd w=2u l=193u ; 25 kohm, output at 0.25 V, load mismatch well below the pair's
xrl_b pb vss vss rppd w=2u l=193u
* Neutralisation is positive feedback and sets both the settling and the overshoot rows.
* 27 fF is the value that keeps the settling within 0.01 LSB at every corner and crossing.
xcn1 pb in_p cap_cmim w=4.2u l=4.2u ; 27 fF, about 2 x 72 fF overlap over a gain of 6
xcn2 pa in_n cap_cmim w=4.2u l=4.2u
xsb_n  sb strobe vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsb_p  sb strobe vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* StrongARM latch
* The tail turns on two gate delays after the reset switches open, so their threshold mismatch
* does not race the first current into xa and xb.
xsd1_n sbx sb vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xsd1_p sbx sb vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsd2_n sbd sbx vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xsd2_p sbd sbx vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xlt    lt sbd vdd vdd sg13_lv_pmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; weak tail, 0.1 mV resolves in 21 ns at slow
xl1    xa pa lt vdd sg13_lv_pmos w=16u l=1u ng=2 as=5.44p ad=5.44p ps=33.4u pd=33.4u ; W/L 16, high gm/Id while integrating
xl2    xb pb lt vdd sg13_lv_pmos w=16u l=1u ng=2 as=5.44p ad=5.44p ps=33.4u pd=33.4u
xl3    oa ob xa vdd sg13_lv_pmos w=8u l=1u as=2.72p ad=2.72p ps=16.7u pd=16.7u ; larger pairs slowed the latch
xl4    ob oa xb vdd sg13_lv_pmos w=8u l=1u as=2.72p ad=2.72p ps=16.7u pd=16.7u
xl5    oa ob vss vss sg13_lv_nmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xl6    ob oa vss vss sg13_lv_nmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xr1    oa sb vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; minimum, least charge on the latch
xr2    ob sb vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xr3    xa sb vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xr4    xb sb vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* latch output buffers
* Equal inverters on oa and ob. A NOR input straight on them loads them by the SR latch's state,
* which is a decision-dependent offset.
xba1_n oab oa vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xba1_p oab oa vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xba2_n s oab vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xba2_p s oab vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xbb1_n obb ob vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xbb1_p obb ob vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xbb2_n r obb vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xbb2_p r obb vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* NOR SR latch, holding while s and r are both low
* q  = nor(r, qb)
xq_n1  q r vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xq_n2  q qb vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xq_p1  q_m r vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xq_p2  q qb q_m vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* qb = nor(s, q)
xqb_n1 qb s vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xqb_n2 qb q vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xqb_p1 qb_m s vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xqb_p2 qb q qb_m vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* output, and a dummy inverter on q for equal loads
xo_n   cmp qb vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xo_p   cmp qb vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xd_n   qd q vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xd_p   qd q vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
.ends
