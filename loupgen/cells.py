from .primitives import block, caparray, compose, diffpair, mirror, mirrored, resistor, stack, switch

UNIT_125F = 9080  # side of a 125.1 fF cap_cmim at 1.5 fF/um2 and 0.04 fF/um, on Magic's 10 nm grid


def compose_reference():
    """A pair whose tail is a mirror output and whose gates are the top plates of a two-group array."""
    tail = mirror("lg_compose_mirror", "nmos", w=2000, l=1000, fingers=4, ratios=(1,))
    pair = diffpair("lg_compose_pair", "nmos", w=2000, l=1000, fingers=4, pattern="abba")
    caps = caparray("lg_compose_caps", {"b1": 2, "b2": 2}, 5000, {"b1": "TOP1", "b2": "TOP2"})
    parts = [
        ("TAIL", tail, {"IN": "BIAS", "OUT": "TAIL", "VSS": "VSS"}),
        ("PAIR", pair, {"G1": "IN1", "G2": "IN2", "D1": "OUT1", "D2": "OUT2", "S": "TAIL", "VSS": "VSS"}),
        ("CAPS", caps, {"TOP1": "IN1", "TOP2": "IN2", "B1": "B1", "B2": "B2", "VSS": "VSS"}),
    ]
    return compose("lg_compose", parts, ["IN1", "IN2", "OUT1", "OUT2", "BIAS", "B1", "B2", "VSS"])


def stack_reference():
    """A five-transistor amplifier: tail mirror, pair and PMOS load stacked, with the load's nets kept inside."""
    tail = mirror("lg_stack_tail", "nmos", w=2000, l=1000, fingers=4, ratios=(1,))
    pair = diffpair("lg_stack_pair", "nmos", w=2000, l=500, fingers=4, pattern="abba")
    load = mirror("lg_stack_load", "pmos", w=2000, l=1000, fingers=4, ratios=(1,))
    parts = [
        ("TAIL", tail, {"IN": "BIAS", "OUT": "TAIL", "VSS": "VSS"}),
        ("PAIR", pair, {"G1": "INP", "G2": "INN", "D1": "MIRROR", "D2": "OUT", "S": "TAIL", "VSS": "VSS"}),
        ("LOAD", load, {"IN": "MIRROR", "OUT": "OUT", "VDD": "VDD"}),
    ]
    return stack("lg_stack", parts, ["INP", "INN", "OUT", "BIAS", "VDD", "VSS"])


def rows_reference():
    """A pair between two mirrored reset switches under the channel, its tail and the array of its loads over it."""
    tail = mirror("lg_rows_tail", "nmos", w=2000, l=1000, fingers=4, ratios=(1,))
    caps = caparray("lg_rows_caps", {"c1": 2, "c2": 2}, 5000, {"c1": "TOP1", "c2": "TOP2"})
    pair = diffpair("lg_rows_pair", "nmos", w=2000, l=500, fingers=4, pattern="abba")
    reset = switch("lg_rows_reset", "nmos", w=1000, l=130, fingers=2)
    above = [
        ("TAIL", tail, {"IN": "BIAS", "OUT": "TAIL", "VSS": "VSS"}),
        ("CAPS", caps, {"TOP1": "OUT1", "TOP2": "OUT2", "C1": "B1", "C2": "B2", "VSS": "VSS"}),
    ]
    below = [
        ("RESET1", mirrored("lg_rows_reset_left", reset), {"A": "RST", "B": "OUT1", "G": "PH", "VSS": "VSS"}),
        ("PAIR", pair, {"G1": "INP", "G2": "INN", "D1": "OUT1", "D2": "OUT2", "S": "TAIL", "VSS": "VSS"}),
        ("RESET2", reset, {"A": "RST", "B": "OUT2", "G": "PH", "VSS": "VSS"}),
    ]
    return compose("lg_rows", above, ["INP", "INN", "OUT1", "OUT2", "BIAS", "RST", "PH", "B1", "B2", "VSS"],
                   below=below, matched=[("OUT1", "OUT2")])


REFERENCE = {
    "lg_mirror_n": lambda: mirror("lg_mirror_n", "nmos", w=2000, l=1000, fingers=2, ratios=(2,)),
    "lg_mirror_p": lambda: mirror("lg_mirror_p", "pmos", w=2000, l=1000, fingers=4, ratios=(1,), cascode=True),
    "lg_pair_n": lambda: diffpair("lg_pair_n", "nmos", w=2000, l=1000, fingers=8, pattern="abba"),
    "lg_pair_p": lambda: diffpair("lg_pair_p", "pmos", w=2000, l=500, fingers=8, pattern="cross", body="S"),
    "lg_caps": lambda: caparray("lg_caps", {"cs_p": 4, "cf_p": 4, "cs_n": 4, "cf_n": 4}, UNIT_125F,
                                {"cs_p": "TOP_P", "cf_p": "TOP_P", "cs_n": "TOP_N", "cf_n": "TOP_N"}),
    "lg_resistor": lambda: resistor("lg_resistor", {"a": 2, "b": 4}, w=500, l=6000),
    "lg_switch": lambda: switch("lg_switch", "nmos", w=2000, l=130, fingers=4),
    "lg_tgate": lambda: switch("lg_tgate", "tgate", w=2000, l=130, fingers=(2, 4)),
    "lg_block": lambda: block("lg_block", "pmos", w=2000, l=130, devices=[
        ("MA", "OUTA", "IN", "VDD", 2), ("MB", "OUTB", "OUTA", "VDD", 3), ("MC", "VDD", "IN", "OUTB", 1)]),
    "lg_compose": compose_reference,
    "lg_stack": stack_reference,
    "lg_rows": rows_reference,
}
