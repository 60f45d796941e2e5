.subckt bench_raw_mosfet D G S B
M1 D G S B sg13_lv_nmos w=2u l=1u
.ends bench_raw_mosfet
