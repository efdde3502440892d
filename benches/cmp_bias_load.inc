* the comparator's bias diode as the load on ibias_cmp, for benches without the comparator
xcmp_bias ibias_cmp ibias_cmp vdd vdd sg13_lv_pmos w=2u l=2u ng=1 m=4 as=0.68p ad=0.68p ps=4.68u pd=4.68u
