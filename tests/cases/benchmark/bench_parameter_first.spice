.subckt bench_parameter_first D G S B
XM D G S B w=2u sg13_lv_nmos l=1u ng=1 m=1
.ends bench_parameter_first
