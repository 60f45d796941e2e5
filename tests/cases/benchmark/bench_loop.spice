.subckt bench_loop A
XSELF A bench_loop
.ends bench_loop
