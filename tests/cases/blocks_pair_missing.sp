* comparator fragment without its second input device
.subckt pair VDD INP INN TAIL XP XN CLKI
XMT TAIL CLKI VDD VDD sg13_lv_pmos w=0.3u l=5u
XM1 XP INP TAIL VDD sg13_lv_pmos w=12u l=0.35u ng=4
* XM2 XN INN TAIL VDD sg13_lv_pmos w=12u l=0.35u ng=4
.ends
