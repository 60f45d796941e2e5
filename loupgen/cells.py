from .primitives import diffpair, mirror

REFERENCE = {
    "lg_mirror_n": lambda: mirror("lg_mirror_n", "nmos", w=2000, l=1000, fingers=2, ratios=(2,)),
    "lg_mirror_p": lambda: mirror("lg_mirror_p", "pmos", w=2000, l=1000, fingers=4, ratios=(1,), cascode=True),
    "lg_pair_n": lambda: diffpair("lg_pair_n", "nmos", w=2000, l=1000, fingers=8, pattern="abba"),
    "lg_pair_p": lambda: diffpair("lg_pair_p", "pmos", w=2000, l=500, fingers=8, pattern="cross", body="S"),
}
