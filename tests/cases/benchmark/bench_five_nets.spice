.subckt bench_five_nets D G S B T
XM D G S B T sg13_lv_nmos w=2u l=1u ng=1 m=1
.ends bench_five_nets
