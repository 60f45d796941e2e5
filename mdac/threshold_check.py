import argparse
import re
import sys
from collections import defaultdict
from pathlib import Path

from mdac.comparator import CAPACITORS

MIM_AREA = 1.5e-3  # F/m2, cap_cmim of the kit's model
MIM_PERIMETER = 4e-11  # F/m
VREF = 0.5  # VREFP - VREFN in the comparator bench
SUPPLY = 1.2  # V at tt
COMMON_MODE = "0.6"  # the bench's trip line at 0.60 V
TOLERANCE_MV = 15.0  # latch and settling errors the ratio leaves out; a factor 2 or a swapped sign is 60 mV or more

ROOT = Path(__file__).resolve().parent.parent
NETLIST = ROOT / "build" / "signoff" / "mdac" / "netlists" / "mdac_comp.spice"
RUN_LOG = ROOT / "build" / "signoff" / "mdac" / "spec" / "comparator" / "tt" / "run.log"
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "": 1.0}
NUMBER = re.compile(r"^([-+]?[0-9]*\.?[0-9]+(?:e[-+]?[0-9]+)?)(meg|[fpnumk]?)$", re.IGNORECASE)
TRIP = re.compile(r"^cm (\S+) trip_upper_mv = (\S+) trip_lower_mv = (\S+)$")


class Unjudged(Exception):
    """An input the check cannot read, which fails it."""


def value(text, where):
    match = NUMBER.match(text.strip())
    if match is None:
        raise Unjudged(f"{where}: {text!r} is not a number")
    unit = match[2].lower()
    return float(match[1]) * (1e6 if unit == "meg" else SCALE[unit])


def base(net):
    """The schematic net a piece of an extracted net belongs to."""
    return net.split("__", 1)[0].upper()


def capacitances(path):
    """Capacitance between every pair of schematic nets, MIM and wiring, from a flat extracted netlist."""
    if not path.is_file():
        raise Unjudged(f"{path} is missing")
    between = defaultdict(float)
    inside = False
    for number, line in enumerate(path.read_text().splitlines(), 1):
        where = f"{path.name}:{number}"
        words = line.split()
        if not words or words[0].startswith("*") or words[0].startswith("+"):
            continue
        head = words[0].lower()
        if head == ".subckt":
            inside = True
            continue
        if head == ".ends":
            inside = False
            continue
        if not inside or head.startswith("."):
            continue
        if head.startswith("x") and len(words) >= 4 and words[3].lower() == "cap_cmim":
            sizes = dict(word.lower().split("=", 1) for word in words[4:] if "=" in word)
            if "w" not in sizes or "l" not in sizes:
                raise Unjudged(f"{where}: cap_cmim without w and l")
            width, length = value(sizes["w"], where), value(sizes["l"], where)
            count = value(sizes.get("m", "1"), where)
            capacitance = count * (MIM_AREA * width * length + MIM_PERIMETER * 2 * (width + length))
            between[frozenset((base(words[1]), base(words[2])))] += capacitance
        elif head.startswith("c"):
            if len(words) < 4:
                raise Unjudged(f"{where}: capacitor line {line!r} has no value")
            between[frozenset((base(words[1]), base(words[2])))] += value(words[3], where)
    if not between:
        raise Unjudged(f"{path} holds no capacitor")
    return between


def total(between, net):
    """Every capacitance from a net to the others."""
    return sum(capacitance for pair, capacitance in between.items() if net in pair and len(pair) == 2)


def hand_threshold(between):
    """Differential trip point of the upper comparator in mV, from charge conservation on each top plate."""
    plates = {}
    for group, (top, bottom, _) in CAPACITORS.items():
        capacitance = between.get(frozenset((top, bottom)), 0.0)
        if capacitance <= 0:
            raise Unjudged(f"no capacitance between {top} and {bottom} in the extracted netlist")
        plates[group] = capacitance
    cin_p, cin_n = plates["cinp"], plates["cinn"]
    cref_p, cref_n = plates["crefp"], plates["crefn"]

    # At the trip point both top plates have moved by the same step:
    # (CINP (VDD - VINP) + CREFP (VREFA - VCM)) / CTP = (CINN (VDD - VINN) + CREFN (VREFB - VCM)) / CTN,
    # with VINP = VIC + V / 2, VINN = VIC - V / 2 and CTP, CTN everything the extraction puts on each top plate.
    # The common step to VDD turns a difference between CTP and CTN into a trip offset, which is why both
    # totals are taken rather than assumed equal.
    ctp, ctn = total(between, "TP"), total(between, "TN")
    common = SUPPLY - float(COMMON_MODE)
    positive = (cin_p * common + cref_p * VREF / 2) / ctp
    negative = (cin_n * common - cref_n * VREF / 2) / ctn
    return 1000 * (positive - negative) / (cin_p / (2 * ctp) + cin_n / (2 * ctn))


def simulated_threshold(path):
    if not path.is_file():
        raise Unjudged(f"{path} is missing")
    for line in path.read_text().splitlines():
        match = TRIP.match(line.strip())
        if match and match[1] == COMMON_MODE:
            return value(match[2], path.name)
    raise Unjudged(f"{path} has no trip line at {COMMON_MODE} V")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m mdac.threshold_check")
    parser.add_argument("--netlist", type=Path, default=NETLIST)
    parser.add_argument("--run-log", type=Path, default=RUN_LOG)
    args = parser.parse_args(argv)
    try:
        hand = hand_threshold(capacitances(args.netlist))
        simulated = simulated_threshold(args.run_log)
    except Unjudged as error:
        print(f"threshold check: {error}", file=sys.stderr)
        return 2
    difference = simulated - hand
    verdict = "agrees" if abs(difference) <= TOLERANCE_MV else "disagrees"
    print(f"upper comparator at tt: hand {hand:.2f} mV from the extracted capacitances, simulated {simulated:.2f} mV, "
          f"difference {difference:+.2f} mV ({verdict}, tolerance {TOLERANCE_MV:g} mV)")
    return 0 if verdict == "agrees" else 1


if __name__ == "__main__":
    sys.exit(main())
