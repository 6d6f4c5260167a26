* Bias generator, its comparator currents into PMOS diodes
Xbias vdd 0 idle ib_ota ibc0 ibc1 ibc2 ibc3 ibc4 ibc5 bias_gen
Xdc0 ibc0 ibc0 vdd vdd sg13_lv_pmos w=2u l=1u ng=1 m=1
Xdc1 ibc1 ibc1 vdd vdd sg13_lv_pmos w=2u l=1u ng=1 m=1
Xdc2 ibc2 ibc2 vdd vdd sg13_lv_pmos w=2u l=1u ng=1 m=1
Xdc3 ibc3 ibc3 vdd vdd sg13_lv_pmos w=2u l=1u ng=1 m=1
Xdc4 ibc4 ibc4 vdd vdd sg13_lv_pmos w=2u l=1u ng=1 m=1
Xdc5 ibc5 ibc5 vdd vdd sg13_lv_pmos w=2u l=1u ng=1 m=1
