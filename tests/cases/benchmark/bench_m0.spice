.subckt bench_m0 D G S B
XM D G S B sg13_lv_nmos w=2u l=1u ng=1 m=0
.ends bench_m0
