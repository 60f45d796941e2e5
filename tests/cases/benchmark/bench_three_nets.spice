.subckt bench_three_nets D G S
XM D G S sg13_lv_nmos w=2u l=1u ng=1 m=1
.ends bench_three_nets
