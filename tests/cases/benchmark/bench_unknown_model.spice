.subckt bench_unknown_model A B
XR A B nokit_res w=1u l=2u m=1
.ends bench_unknown_model
