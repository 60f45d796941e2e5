.subckt bench_no_w D G S B
XM D G S B sg13_lv_nmos l=1u ng=1 m=2
.ends bench_no_w
