* fujin_comparator

.subckt fujin_comparator vdd vss in_p in_n ibias pre_en strobe cmp

* enable logic: pre_en_b = not pre_en
xen_n  pre_en_b pre_en vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xen_p  pre_en_b pre_en vdd vdd sg13_lv_pmos w=1u   l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* bias: diode-connected PMOS on ibias (5 uA at 27 C), mirrored x4 into the tail.
* Unit W/L = 20u/1u keeps the tail in weak/moderate inversion so it stays saturated with
* the headroom left at slow (vdd 1.08 V, input common mode 0.45 V): V_SD 0.22 V against a
* V_DSAT of 0.10 V there.
* A transmission gate joins the diode to the pin only while pre_en is high; while low,
* xpu pulls the gate line to vdd, which turns diode and tail off and leaves ibias open.
xbd    nb nb vdd vdd sg13_lv_pmos w=20u l=1u ng=2 as=6.8p ad=6.8p ps=41.4u pd=41.4u
xtg_n  nb pre_en   ibias vss sg13_lv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xtg_p  nb pre_en_b ibias vdd sg13_lv_pmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xpu    nb pre_en vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* preamp: tail 4 x unit (20 uA at 27 C)
xtail  cs nb vdd vdd sg13_lv_pmos w=20u l=1u ng=2 m=4 as=6.8p ad=6.8p ps=41.4u pd=41.4u
* input pair: 200 um^2 each for 0.16 mV Vt sigma per device (Avt 2.2 mV um);
* W/L = 200 puts 10 uA deep in weak inversion, gm/Id about 27 at tt, gain about 7 with 25 k.
* pa is the drain side of the in_p device: it goes LOW when in_p > in_n.
* The pair sits in its own n-well tied to cs: no body effect (more tail headroom at slow),
* and with pre_en low the drain junctions no longer leak from vdd. cs floats while pre_en is
* low, which keeps the pair's gates in depletion (0.37 to 0.40 pF a side on the sense nodes
* with the keepers below); tying cs to vss instead puts them in accumulation (0.7 to 1.4 pF).
xin_p pa_cascode in_p cs cs sg13_lv_pmos w=200u l=1u ng=20 as=37.4p ad=37.4p ps=227u pd=227u
xin_n pb_cascode in_n cs cs sg13_lv_pmos w=200u l=1u ng=20 as=37.4p ad=37.4p ps=227u pd=227u
* cascodes with their gates on vss: the pair's gate-drain overlap (72 fF) then sees a gain
* near one instead of 7, so the sense nodes need no large neutralisation. The sources sit
* 0.44 to 0.54 V above vss, which leaves the pair 0.38 V at slow.
xcas_a pa vss pa_cascode cs sg13_lv_pmos w=20u l=0.5u ng=2 as=6.8p ad=6.8p ps=41.4u pd=41.4u
xcas_b pb vss pb_cascode cs sg13_lv_pmos w=20u l=0.5u ng=2 as=6.8p ad=6.8p ps=41.4u pd=41.4u
* keepers: hold the cascode nodes at vss while pre_en is low. Left floating, they made the
* cal bench's operating point fail for one mismatch sample at fast.
xkp_a pa_cascode pre_en_b vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xkp_b pb_cascode pre_en_b vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
* loads: rppd 25 kohm to vss (output common mode 10 uA x 25 k = 0.25 V); 2 um x 193 um
* (386 um^2) keeps the load mismatch well below the input pair's.
xrl_a pa vss vss rppd w=2u l=193u
xrl_b pb vss vss rppd w=2u l=193u
* neutralisation, 26 fF cross-coupled from the outputs, about the cascoded pair's own Miller
* capacitance (2 x 72 fF over a gain of 6). It was tuned with fujin_buffer driving the inputs:
* 24 fF and 27 fF leave 0.009 LSB at the strobe at the worst corner, and 110 fF rings (5%
* overshoot), so check it again after extraction.
* Bottom plate (MINUS) on the low-impedance input side.
xcn1 pb in_p cap_cmim w=4.1u l=4.1u
xcn2 pa in_n cap_cmim w=4.1u l=4.1u
* strobe buffer: sb = not strobe (high = reset)
xsb_n  sb strobe vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsb_p  sb strobe vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* StrongARM latch, PMOS input, outputs oa/ob reset LOW.
* oa rises when pa < pb, i.e. when in_p > in_n.
* the tail turns on two gate delays after the reset switches turn off (sbd lags sb), so the
* reset switches' threshold mismatch does not race the first current into xa/xb
xsd1_n sbx sb vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xsd1_p sbx sb vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsd2_n sbd sbx vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xsd2_p sbd sbx vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* a weak tail (1u x 2u) keeps the input pair at moderate overdrive while it integrates,
* so the regenerative pairs' mismatch is divided by a larger integration gain; a 0.1 mV
* input still resolves within about 21 ns of the strobe at slow (0.5u x 4u was too slow)
xlt    lt sbd vdd vdd sg13_lv_pmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* input pair 16 um^2 each; W/L = 16 (16u x 1u) rather than 4 gives a lower overdrive and a
* higher gm/Id while xa/xb integrate, which shrinks what the regenerative pairs add
xl1    xa pa lt vdd sg13_lv_pmos w=16u l=1u ng=2 as=5.44p ad=5.44p ps=33.4u pd=33.4u
xl2    xb pb lt vdd sg13_lv_pmos w=16u l=1u ng=2 as=5.44p ad=5.44p ps=33.4u pd=33.4u
* regenerative pairs, 8 um^2 each (larger ones slowed the latch and did not lower the offset)
xl3    oa ob xa vdd sg13_lv_pmos w=8u l=1u as=2.72p ad=2.72p ps=16.7u pd=16.7u
xl4    ob oa xb vdd sg13_lv_pmos w=8u l=1u as=2.72p ad=2.72p ps=16.7u pd=16.7u
xl5    oa ob vss vss sg13_lv_nmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xl6    ob oa vss vss sg13_lv_nmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
* reset switches, minimum size: their channel charge, and its mismatch, lands on xa/xb/oa/ob
xr1    oa sb vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xr2    ob sb vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xr3    xa sb vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xr4    xb sb vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* oa/ob buffers: the StrongARM outputs see two equal inverters whose load does not
* depend on the SR latch's state (a NOR input straight on oa/ob adds a state-dependent
* kick, a decision-dependent offset)
xba1_n oab oa vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xba1_p oab oa vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xba2_n s oab vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xba2_p s oab vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xbb1_n obb ob vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xbb1_p obb ob vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xbb2_n r obb vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xbb2_p r obb vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* NOR SR latch: s (oa) high sets q, r (ob) high resets it; both low (reset phase) holds.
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

* output: cmp = not qb; a dummy inverter on q keeps the latch's loads equal.
xo_n   cmp qb vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xo_p   cmp qb vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xd_n   qd q vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xd_p   qd q vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
.ends
