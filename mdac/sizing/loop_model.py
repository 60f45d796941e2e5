import cmath
import math
from dataclasses import dataclass, fields, replace
from pathlib import Path

from .devices import NETLIST, STAGE, WORK
from .equations import Check, SizingError, comparator_input_cap, feedback_factor, load_terms, nonnegative, positive
from .runs import parse_figures, render_opamp_deck, run_ngspice

OPERATING_POINT_DECK = Path(__file__).resolve().parent / "operating_point.sp"

# CORNERS
# MOS, resistor and capacitor sections, temperature in degrees Celsius and supply, as signoff runs them
CORNERS = {
    "tt": ("mos_tt", "res_typ", "cap_typ", 27.0, 1.2),
    "slow_hot": ("mos_ss", "res_wcs", "cap_wcs", 125.0, 1.08),
    "fast_cold": ("mos_ff", "res_bcs", "cap_bcs", -40.0, 1.32),
}

# PROBED DEVICES
# The positive side of the op amp. In the differential half circuit o1n, xn and VOUTN are the mirror
# images of o1p, xp and VOUTP, and every common-mode node is an AC ground.
TRANSISTORS = {
    "xm1p": "pmos",  # pair, yp to the input
    "xmcp": "pmos",  # PMOS cascode, yp to o1p
    "xmncp": "nmos",  # NMOS cascode, o1p to xp, gate gnp
    "xmlpa": "nmos",  # load half gated by o1p, drain xp
    "xmlpb": "nmos",  # load half gated by o1n, drain xp
    "xmlna": "nmos",  # load half of the other side, gated by o1p
    "xmra": "nmos",  # CMFB reference, gated by o1p
    "xmbsp": "nmos",  # booster, xp to gnp
    "xmbip": "pmos",  # booster's current source at gnp
    "xm2p": "nmos",  # second stage
    "xm2lp": "pmos",  # second stage's load
    "xmsh": "nmos",  # first-stage short, off in amplify
}
QUANTITIES = ("ids", "gm", "gds", "gmb", "cgg", "cgd", "cdd", "cdg", "css", "cgsol", "cgdol", "cjd", "cjs")
PASSIVES = ("cc_f", "sense_f", "refresh_f", "rz_ohm")
CHECKS = ("output_cm_v", "output_diff_v")
OUTPUT_CM = 0.6  # V, VCM of the deck


def figure_name(device, quantity):
    return f"{device.removeprefix('x')}_{quantity}"


OPERATING_POINT_FIGURES = CHECKS + PASSIVES + tuple(
    figure_name(device, quantity) for device in TRANSISTORS for quantity in QUANTITIES)


# OPERATING POINT RUN

@dataclass
class OperatingPoint:
    run: str
    corner: str
    temperature: float
    supply: float
    figures: dict

    def device(self, name, quantity):
        return self.figures[figure_name(name, quantity)]


def probe_lines():
    lines = []
    for device, kind in TRANSISTORS.items():
        for quantity in QUANTITIES:
            name = figure_name(device, quantity)
            lines.append(f"let {name} = @n.x1.{device}.nsg13_lv_{kind}[{quantity}]")
            lines.append(f'echo "{name} = $&{name}"')
    return "\n".join(lines)


def render_operating_point_deck(corner, netlist=NETLIST):
    if corner not in CORNERS:
        raise SizingError(f"corner {corner!r} is none of {', '.join(CORNERS)}")
    return render_opamp_deck(OPERATING_POINT_DECK, CORNERS[corner], netlist, probes=probe_lines())


def check_operating_point(figures):
    if abs(figures["output_cm_v"] - OUTPUT_CM) > 0.05:
        raise SizingError(f"the output common mode sits at {figures['output_cm_v']:.3f} V, not near {OUTPUT_CM} V")
    if abs(figures["output_diff_v"]) > 0.01:
        raise SizingError(f"the differential output sits at {figures['output_diff_v']:.4f} V, not at zero")
    for name in PASSIVES:
        positive(name, figures[name])
    for device in TRANSISTORS:
        if device == "xmsh":
            continue
        for quantity in ("gm", "gds", "cgg"):
            positive(figure_name(device, quantity), figures[figure_name(device, quantity)])


def operating_point_from_output(text, corner, run):
    if corner not in CORNERS:
        raise SizingError(f"corner {corner!r} is none of {', '.join(CORNERS)}")
    figures = parse_figures(text, OPERATING_POINT_FIGURES)
    check_operating_point(figures)
    _, _, _, temperature, supply = CORNERS[corner]
    return OperatingPoint(run, corner, temperature, supply, figures)


def run_operating_point(corner, folder, netlist=NETLIST):
    deck = render_operating_point_deck(corner, netlist)
    output = run_ngspice("operating_point.sp", deck, folder)
    return operating_point_from_output(output, corner, Path(folder).name)


# SMALL-SIGNAL INPUTS

@dataclass(frozen=True)
class LoopInputs:
    """Half-circuit elements of the differential loop. Conductances in S, capacitances in F, Rz in ohm."""
    gm1: float  # pair
    gds1: float
    c_y: float  # pair's drain, yp
    gm_pmos_cascode: float  # gm + gmb, its gate is an AC ground
    gds_pmos_cascode: float
    gm_nmos_cascode: float
    gmb_nmos_cascode: float
    gds_nmos_cascode: float
    c_x: float  # NMOS cascode's source, xp
    g_x: float
    gm_booster: float
    g_booster: float
    c_booster: float  # booster output, gnp
    c1: float  # first-stage output o1p to ground
    c_miller: float  # second stage's own gate-drain capacitance
    gm2: float
    g2: float
    c_out: float  # op amp's own capacitance at VOUTP
    cc: float
    rz: float

    def __post_init__(self):
        for item in fields(self):
            value = getattr(self, item.name)
            if item.name in ("gm1", "gm2", "gm_pmos_cascode", "cc"):
                positive(item.name, value)
            else:
                nonnegative(item.name, value)


def drain_cap(point, device):
    return point.device(device, "cdd") + point.device(device, "cjd") + point.device(device, "cgdol")


def source_cap(point, device):
    return point.device(device, "css") + point.device(device, "cjs") + point.device(device, "cgsol")


def gate_cap(point, device):
    return point.device(device, "cgg") + point.device(device, "cgsol") + point.device(device, "cgdol")


def loop_inputs(point):
    """The half circuit's elements from the operating-point run, every node's capacitance summed over its devices."""
    miller = point.device("xm2p", "cgd") + point.device("xm2p", "cgdol")
    return LoopInputs(
        gm1=point.device("xm1p", "gm"),
        gds1=point.device("xm1p", "gds"),
        c_y=drain_cap(point, "xm1p") + source_cap(point, "xmcp"),
        gm_pmos_cascode=point.device("xmcp", "gm") + point.device("xmcp", "gmb"),
        gds_pmos_cascode=point.device("xmcp", "gds"),
        gm_nmos_cascode=point.device("xmncp", "gm"),
        gmb_nmos_cascode=point.device("xmncp", "gmb"),
        gds_nmos_cascode=point.device("xmncp", "gds"),
        c_x=source_cap(point, "xmncp") + drain_cap(point, "xmlpa") + drain_cap(point, "xmlpb")
        + gate_cap(point, "xmbsp"),
        g_x=point.device("xmlpa", "gds") + point.device("xmlpb", "gds"),
        gm_booster=point.device("xmbsp", "gm"),
        g_booster=point.device("xmbsp", "gds") + point.device("xmbip", "gds"),
        c_booster=gate_cap(point, "xmncp") + drain_cap(point, "xmbsp") + drain_cap(point, "xmbip"),
        c1=drain_cap(point, "xmcp") + drain_cap(point, "xmncp") + drain_cap(point, "xmsh")
        + gate_cap(point, "xm2p") - miller + gate_cap(point, "xmlpa") + gate_cap(point, "xmlna")
        + gate_cap(point, "xmra"),
        c_miller=miller,
        gm2=point.device("xm2p", "gm"),
        g2=point.device("xm2p", "gds") + point.device("xm2lp", "gds"),
        c_out=drain_cap(point, "xm2p") - miller + drain_cap(point, "xm2lp"),
        cc=point.figures["cc_f"],
        rz=point.figures["rz_ohm"],
    )


# LOAD AND FEEDBACK FACTOR

@dataclass
class Load:
    opamp: float  # summing node, the sizing's Cp plus the pair's gate
    feedback: float
    terms: dict

    @property
    def total(self):
        return sum(self.terms.values())


def stage_capacitor(stage=STAGE):
    side = stage["unit_side"]
    unit = stage["mim_area_cap"] * side ** 2 + stage["mim_edge_cap"] * 4 * side
    return unit * stage["units"]


def capacitor_spread(corner, stage=STAGE):
    """The kit's capacitor corners move every MIM capacitor by the sizing's spread, up in cap_wcs."""
    if corner not in CORNERS:
        raise SizingError(f"corner {corner!r} is none of {', '.join(CORNERS)}")
    return {"cap_typ": 0.0, "cap_wcs": 1.0, "cap_bcs": -1.0}[CORNERS[corner][2]] * stage["cap_spread"]


def loop_load(point, stage=STAGE):
    """The sizing's load terms with the CMFB capacitors and the pair's gate capacitance of the run added.

    The sizing's terms are moved by the corner's capacitor spread, as its slow_hot column is. The CMFB
    capacitors and the pair come from the run, which already holds the corner.
    """
    scale = 1 + capacitor_spread(point.corner, stage)
    c = stage_capacitor(stage) * scale
    cp = stage["parasitic_ratio"] * 2 * c
    opamp = cp + gate_cap(point, "xm1p")
    terms = dict(load_terms(c, opamp, stage["next_stage_unit"] * scale, comparator_input_cap() * scale,
                            stage["wiring"] * scale, stage["stage_bits"]))
    terms["cmfb"] = point.figures["sense_f"] + point.figures["refresh_f"]
    return Load(opamp, feedback_factor(c, opamp, stage["stage_bits"]), terms)


# LOOP GAIN

def solve(matrix, vector):
    size = len(vector)
    rows = [list(row) + [value] for row, value in zip(matrix, vector)]
    for column in range(size):
        pivot = max(range(column, size), key=lambda row: abs(rows[row][column]))
        if abs(rows[pivot][column]) == 0:
            raise SizingError("the loop model's node equations are singular")
        rows[column], rows[pivot] = rows[pivot], rows[column]
        for row in range(column + 1, size):
            factor = rows[row][column] / rows[column][column]
            for index in range(column, size + 1):
                rows[row][index] -= factor * rows[column][index]
    result = [0j] * size
    for row in reversed(range(size)):
        result[row] = (rows[row][size] - sum(rows[row][index] * result[index]
                                             for index in range(row + 1, size))) / rows[row][row]
    return result


def open_loop_gain(inputs, load, frequency):
    """VOUTP over the pair's gate voltage in the differential half circuit, positive at DC.

    Nodes: yp, o1p, xp, gnp, the Cc-Rz junction and VOUTP. Each row sums the currents that leave its
    node, with the pair's gate driven at 1 V. An Rz of zero joins Cc to the output directly.
    """
    s = 2j * math.pi * positive("frequency", frequency)
    e = inputs
    y, o1, x, g, z, out = range(6)
    matrix = [[0j] * 6 for _ in range(6)]
    drive = [0j] * 6

    def conductance(a, b, value):
        matrix[a][a] += value
        if b is not None:
            matrix[a][b] -= value
            matrix[b][b] += value
            matrix[b][a] -= value

    def transconductance(into, control, value):
        # a current of value times the control node's voltage leaves node into
        matrix[into][control] += value

    # pair and PMOS cascode
    drive[y] -= e.gm1
    conductance(y, None, e.gds1 + s * e.c_y)
    transconductance(y, y, e.gm_pmos_cascode)
    transconductance(o1, y, -e.gm_pmos_cascode)
    conductance(y, o1, e.gds_pmos_cascode)

    # boosted NMOS cascode
    for node, sign in ((o1, 1), (x, -1)):
        transconductance(node, g, sign * e.gm_nmos_cascode)
        transconductance(node, x, -sign * (e.gm_nmos_cascode + e.gmb_nmos_cascode))
    conductance(o1, x, e.gds_nmos_cascode)
    conductance(x, None, e.g_x + s * e.c_x)
    transconductance(g, x, e.gm_booster)
    conductance(g, None, e.g_booster + s * e.c_booster)

    # first-stage output, second stage and compensation
    conductance(o1, None, s * e.c1)
    conductance(o1, out, s * e.c_miller)
    transconductance(out, o1, e.gm2)
    conductance(out, None, e.g2 + s * (e.c_out + load))
    if e.rz > 0:
        conductance(o1, z, s * e.cc)
        conductance(z, out, 1 / e.rz)
    else:
        conductance(o1, out, s * e.cc)
        conductance(z, None, 1.0)
    return solve(matrix, drive)[out]


@dataclass
class Margin:
    degrees: float
    crossover: float  # Hz
    crossings: int


SWEEP = (1e3, 1e11, 100)  # Hz, first and last point and points a decade


def loop_margin(inputs, load, feedback, sweep=SWEEP):
    """Phase margin of the loop f A: every fall of |f A| through 1 is a crossover, and the least margin counts."""
    load = nonnegative("load", load)
    feedback = positive("feedback factor", feedback)
    if feedback > 1:
        raise SizingError(f"feedback factor {feedback!r} is above 1")
    first, last, density = sweep
    count = int(round(math.log10(last / first) * density))
    points = [first * 10 ** (index / density) for index in range(count + 1)]

    def loop(frequency):
        return feedback * open_loop_gain(inputs, load, frequency)

    # A negative-feedback loop starts between its DC phase of 0 and the -90 degrees of an integrator.
    values = [loop(frequency) for frequency in points]
    start = math.degrees(cmath.phase(values[0]))
    if not -100 <= start <= 10 or abs(values[0]) <= 1:
        raise SizingError(f"the loop gain at {first:g} Hz is {abs(values[0]):.3g} at {start:.0f} degrees, "
                          "not a negative-feedback gain above 1")
    phases = [cmath.phase(values[0])]
    for value in values[1:]:
        step = cmath.phase(value) - phases[-1]
        phases.append(phases[-1] + (step + math.pi) % (2 * math.pi) - math.pi)

    found = []
    for index in range(1, len(points)):
        if abs(values[index - 1]) >= 1 > abs(values[index]):
            low, high = math.log(points[index - 1]), math.log(points[index])
            for _ in range(50):
                middle = (low + high) / 2
                if abs(loop(math.exp(middle))) >= 1:
                    low = middle
                else:
                    high = middle
            frequency = math.exp((low + high) / 2)
            step = cmath.phase(loop(frequency)) - phases[index - 1]
            phase = phases[index - 1] + (step + math.pi) % (2 * math.pi) - math.pi
            found.append((180 + math.degrees(phase), frequency))
    if not found:
        raise SizingError(f"the loop gain never falls through 1 between {first:g} and {last:g} Hz")
    degrees, frequency = min(found)
    return Margin(degrees, frequency, len(found))


# MODEL AT A CORNER

@dataclass
class LoopModel:
    point: OperatingPoint
    inputs: LoopInputs
    load: Load
    margin: Margin
    halved: Margin  # Cc halved, the cc_halved fault


def model_loop(point, stage=STAGE):
    inputs = loop_inputs(point)
    load = loop_load(point, stage)
    margin = loop_margin(inputs, load.total, load.feedback)
    halved = loop_margin(replace(inputs, cc=inputs.cc / 2), load.total, load.feedback)
    return LoopModel(point, inputs, load, margin, halved)


def run_loop_model(corner, work=WORK, netlist=NETLIST, stage=STAGE):
    point = run_operating_point(corner, Path(work) / f"operating_point_{corner}", netlist)
    return model_loop(point, stage)


# CHECKS AND NOTE

def loop_checks(models, limit=STAGE["phase_margin_limit"]):
    """The least margin over the corners with Cc, and the greatest with Cc halved, which must fail."""
    if not isinstance(models, dict) or not models:
        raise SizingError("loop models must be a dict of corners")
    weakest = min(models.values(), key=lambda model: model.margin.degrees)
    strongest = max(models.values(), key=lambda model: model.halved.degrees)
    return [
        Check("Phase margin with Cc, loop model", f"at least {limit:.0f} degrees",
              f"{weakest.margin.degrees:.1f} degrees, the least (run {weakest.point.run})",
              weakest.margin.degrees >= limit),
        Check("Phase margin with Cc halved, loop model", f"under {limit:.0f} degrees, so the fault fails",
              f"{strongest.halved.degrees:.1f} degrees, the most (run {strongest.point.run})",
              strongest.halved.degrees < limit),
    ]


def note_lines(models):
    rows = []
    for corner, model in models.items():
        e, load = model.inputs, model.load
        rows.append(f"| {corner} | {e.gm1 * 1e3:.2f} mS | {e.gm_pmos_cascode * 1e3:.2f} mS "
                    f"| {e.gm_nmos_cascode * 1e3:.2f} mS | {e.gm2 * 1e3:.2f} mS | {e.c_y * 1e15:.0f} fF "
                    f"| {e.c1 * 1e15:.0f} fF | {e.cc * 1e12:.3f} pF | {e.rz / 1e3:.2f} kohm "
                    f"| {load.total * 1e12:.2f} pF | {load.feedback:.3f} | {model.margin.crossover / 1e6:.1f} MHz "
                    f"| {model.margin.degrees:.1f} degrees | {model.halved.degrees:.1f} degrees "
                    f"| {model.point.run} |")
    return [
        "The loop model solves the differential half circuit node by node at each frequency: the pair's drain "
        "(yp) under the PMOS cascode, the first-stage output, the NMOS cascode's source (xp) with its booster, "
        "the junction of Cc and Rz, and the output. Every gm, gds and node capacitance comes from an operating "
        "point of the op amp netlist at the corner (mdac/sizing/operating_point.sp), and so do Cc, Rz and the "
        "CMFB capacitors. The load is the sum of the sizing's load terms, moved by the corner's capacitor "
        "spread, and the CMFB capacitors. The summing node holds Cp and the pair's gate capacitance. Every "
        "fall of the loop gain through 0 dB is a crossover, and the margin is the least of them.",
        "",
        "| Corner | gm1 | gm PMOS cascode | gm NMOS cascode | gm2 | C at yp | C1 | Cc | Rz | Load | f | Crossover "
        "| Margin | Margin, Cc halved | Run |",
        "|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|",
        *rows,
    ]
