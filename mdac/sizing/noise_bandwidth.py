import math
import re
import string
from dataclasses import dataclass
from pathlib import Path

from .devices import NETLIST, NGSPICE_DIR, ROOT, STAGE, WORK
from .equations import Budget, SizingError, positive, sampled_noise, thermal
from .runs import FirstStageRun, kit_corners, noise_factor, parse_figures, parse_spectrum, run_ngspice

LOOP_BENCH = ROOT / "mdac" / "benches" / "loop.sp"
NOISE_DECK = Path(__file__).resolve().parent / "opamp_noise.sp"
MODELS = NGSPICE_DIR / "models"
STATES = (1, 0, -1)  # order of the loop bench's DAC states
LOOP_GAIN_FILE = "loop_gain_state0.txt"
DRIVE_FILE = "drive_state0.txt"
TAIL_LIMIT = 0.01  # the most of the noise bandwidth that may lie above the sweep
FLAT_LIMIT = 0.01  # how far from unity the closed loop may be at the sweep's lowest point

# The sizing's two noise cases and tt at 27 C. The sizing case has every capacitor 10 % low, so its
# runs take cap_bcs, which scales the kit's MIM capacitors by 0.9.
NOISE_CASES = {
    "sizing": {"mos": "mos_tt", "res": "res_typ", "cap": "cap_bcs", "temperature": 125.0, "supply": 1.2},
    "slow_hot": {"mos": "mos_ss", "res": "res_wcs", "cap": "cap_wcs", "temperature": 125.0, "supply": 1.08},
    "tt_27": {"mos": "mos_tt", "res": "res_typ", "cap": "cap_typ", "temperature": 27.0, "supply": 1.2},
}
OTHER_SECTIONS = {"mos_tt": ("tt", "typ"), "mos_ss": ("ss", "wcs"), "mos_ff": ("ff", "bcs")}

# First-stage devices whose saturation the noise run checks, by polarity
FIRST_STAGE_DEVICES = {
    "XMT": "pmos", "XM1P": "pmos", "XM1N": "pmos", "XMCP": "pmos", "XMCN": "pmos",
    "XMNCP": "nmos", "XMNCN": "nmos", "XMLPA": "nmos", "XMLPB": "nmos", "XMLNA": "nmos", "XMLNB": "nmos",
    "XMBSP": "nmos", "XMBSN": "nmos", "XMBIP": "pmos", "XMBIN": "pmos",
}
NOISE_FIGURES = ("gm1", "gm1_n", "id1", "output_cm_v", "input_cm_v") + \
    tuple(f"margin_{name.lower()}_mv" for name in FIRST_STAGE_DEVICES)
LOOP_FIGURES = ("pm_state_deg", "ugf_state_mhz", "feedback_state", "load_state_pf")


# SIGNOFF'S HEADER

def case_settings(case):
    if case not in NOISE_CASES:
        raise SizingError(f"{case!r} is not one of the noise cases {', '.join(NOISE_CASES)}")
    setting = NOISE_CASES[case]
    if setting["mos"] not in kit_corners():
        raise SizingError(f"corner {setting['mos']!r} is not a section of the kit's cornerMOSlv.lib")
    return setting


def header(case):
    """The lines signoff puts ahead of a bench, for one noise case."""
    setting = case_settings(case)
    process, passive = OTHER_SECTIONS[setting["mos"]]
    resistor, capacitor = setting["res"].removeprefix("res_"), setting["cap"].removeprefix("cap_")
    return [
        f"* run at {process}, {setting['supply']:g} V, {setting['temperature']:g} C, res {resistor}, cap {capacitor}",
        f".lib {MODELS}/cornerMOSlv.lib {setting['mos']}",
        f".lib {MODELS}/cornerMOShv.lib {setting['mos']}",
        f".lib {MODELS}/cornerRES.lib {setting['res']}",
        f".lib {MODELS}/cornerCAP.lib {setting['cap']}",
        f".lib {MODELS}/cornerHBT.lib hbt_{passive}",
        f".lib {MODELS}/cornerDIO.lib dio_{process}",
        f".include {MODELS}/sg13g2_bondpad.lib",
        ".option seed=1",
        f".temp {setting['temperature']:g}",
        f".param vdd={setting['supply']:g}",
    ]


def bench_deck(case, netlist=NETLIST, bench=LOOP_BENCH):
    netlist, bench = Path(netlist), Path(bench)
    for path in (netlist, bench):
        if not path.is_file():
            raise SizingError(f"{path} is missing")
    body = bench.read_text().split("\n", 1)[1]
    return "\n".join(header(case) + [f".include {netlist}"]) + "\n" + body


# LOOP GAIN

def parse_loop_gain(path):
    """Frequency and complex loop gain from the bench's wrdata file (frequency, real, imaginary)."""
    path = Path(path)
    if not path.is_file():
        raise SizingError(f"{path} is missing, so the loop bench wrote no loop gain")
    frequency, gain = [], []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        try:
            point, real, imaginary = (float(item) for item in line.split())
        except ValueError as error:
            raise SizingError(f"{path} line {number} is not a frequency and a complex gain: {line!r}") from error
        if not all(math.isfinite(item) for item in (point, real, imaginary)) or point <= 0:
            raise SizingError(f"{path} line {number} has no usable gain: {line!r}")
        if frequency and point <= frequency[-1]:
            raise SizingError(f"{path} line {number} does not rise in frequency: {line!r}")
        frequency.append(point)
        gain.append(complex(real, imaginary))
    if len(frequency) < 100:
        raise SizingError(f"{path} holds {len(frequency)} points, too few for a loop gain")
    return frequency, gain


def integrate(frequency, power, what):
    """Integral of a closed-loop power gain over frequency, in Hz, with the sweep's coverage checked."""
    if power[0] <= 0 or abs(power[0] - 1) > FLAT_LIMIT:
        raise SizingError(f"the {what} is {power[0]:.4g} at {frequency[0]:g} Hz, not unity, so it cannot be "
                          f"integrated as a noise bandwidth")
    total = sum((high - low) * (a + b) / 2
                for low, high, a, b in zip(frequency, frequency[1:], power, power[1:]))
    # Above the sweep the response falls at least as 1/f^2, so it adds at most its last value times the
    # last frequency.
    tail = power[-1] * frequency[-1]
    if tail > TAIL_LIMIT * total:
        raise SizingError(f"the {what} still holds {100 * tail / total:.1f}% of its noise bandwidth above "
                          f"{frequency[-1]:g} Hz, where the sweep ends")
    return total


def noise_bandwidth(frequency, loop):
    """The integral of |T / (1 + T)|^2 over frequency, in Hz."""
    if len(frequency) != len(loop) or len(frequency) < 2:
        raise SizingError("the loop gain needs as many gains as frequencies, and two at least")
    return integrate(frequency, [abs(gain / (1 + gain)) ** 2 for gain in loop], "closed loop T / (1 + T)")


def drive_bandwidth(frequency, response):
    """The integral of a closed-loop response normalised to its gain at the lowest frequency, in Hz."""
    if len(frequency) != len(response) or len(frequency) < 2:
        raise SizingError("the response needs as many gains as frequencies, and two at least")
    if abs(response[0]) == 0:
        raise SizingError("the response is zero at the lowest frequency")
    low = abs(response[0]) ** 2
    return integrate(frequency, [abs(gain) ** 2 / low for gain in response], "driven closed loop")


def state_figures(text, names=LOOP_FIGURES):
    """The figures the bench prints once a DAC state, for the zero state."""
    found = {name: [] for name in names}
    for line in text.splitlines():
        match = re.match(r"^(\w+) = (\S+)\s*$", line)
        if match and match[1] in found:
            try:
                found[match[1]].append(float(match[2]))
            except ValueError as error:
                raise SizingError(f"{match[1]} is not a number: {match[2]!r}") from error
    for name, values in found.items():
        if len(values) != len(STATES):
            raise SizingError(f"the bench printed {name} {len(values)} times, not once for each of "
                              f"{len(STATES)} states")
        if not all(math.isfinite(value) for value in values):
            raise SizingError(f"{name} is not finite: {values!r}")
    return {name: values[STATES.index(0)] for name, values in found.items()}


@dataclass
class LoopRun:
    case: str
    run: str
    bandwidth: float  # Hz
    figures: dict  # the bench's zero-state figures


def run_loop(case, folder, netlist=NETLIST):
    output = run_ngspice("loop.sp", bench_deck(case, netlist), folder)
    figures = state_figures(output)
    frequency, loop = parse_loop_gain(Path(folder) / LOOP_GAIN_FILE)
    return LoopRun(case, Path(folder).name, noise_bandwidth(frequency, loop), figures)


# SECOND METHOD
# The same bench with antiphase AC currents into the input pair's drains, where the pair's channel
# noise enters, in an extra AC run of every DAC state. Normalised to its low-frequency gain, the output
# over that drive is the closed loop that the pair's noise sees. A voltage in series with the gates was
# tried first, but Cgs couples it into the summing node and on through Cf, and that floor left 15 % of
# the bandwidth above the sweep at slow_hot.

def drive_deck(case, netlist=NETLIST, bench=LOOP_BENCH):
    deck = bench_deck(case, netlist, bench)
    amplifier = "X1 sp sn oap oan senp senn vcm vcmi ibias ph1 vdd 0 mdac_ota\n"
    marker = "  * DIFFERENTIAL VOLTAGE INJECTION\n"
    if deck.count(amplifier) != 1 or deck.count(marker) != 1:
        raise SizingError(f"{bench} no longer holds the op amp line or the differential injection this deck edits")
    deck = deck.replace(amplifier, amplifier + "Idrivep 0 x1.yp dc 0 ac 0\nIdriven 0 x1.yn dc 0 ac 0\n")
    drive = ("  alter idrivep acmag = 0.5\n  alter idriven acmag = 0.5\n  alter idriven acphase = 180\n"
             "  ac dec 100 100 10g\n  let drive_gain = v(oap) - v(oan)\n  wrdata drive_state{$state}.txt drive_gain\n"
             "  alter idrivep acmag = 0\n  alter idriven acmag = 0\n\n")
    return deck.replace(marker, drive + marker)


def run_drive(case, folder, netlist=NETLIST):
    output = run_ngspice("drive.sp", drive_deck(case, netlist), folder)
    figures = state_figures(output)
    frequency, response = parse_loop_gain(Path(folder) / DRIVE_FILE)
    loop_frequency, loop = parse_loop_gain(Path(folder) / LOOP_GAIN_FILE)
    return {"run": Path(folder).name, "bandwidth": drive_bandwidth(frequency, response),
            "loop_bandwidth": noise_bandwidth(loop_frequency, loop), "figures": figures}


# OP AMP TERM

def measured_amplifier_noise(factor, gm1, feedback, bandwidth, temperature):
    """Input-referred variance of the op amp in the stage with the loop's measured noise bandwidth.

    The op amp's differential input noise, 2 n 4kT (2/3) / gm1, passes the closed loop (1 / f) T / (1 + T) to
    the output and is referred back by the stage gain of 2 (Cs = Cf, as EQ 58 of Appendix 2 has it). With
    bandwidth = f gm1 / (4 Cc), the single-pole noise bandwidth, this is amplifier_noise exactly.
    """
    return (4 * positive("noise factor", factor) * thermal(temperature) * positive("noise bandwidth", bandwidth)
            / (3 * positive("feedback factor", feedback) ** 2 * positive("gm1", gm1)))


def single_pole_bandwidth(gm1, feedback, cc):
    return positive("feedback factor", feedback) * positive("gm1", gm1) / (4 * positive("Cc", cc))


# NOISE FACTOR FROM THE OP AMP

def margin_lines():
    lines = []
    for name, polarity in FIRST_STAGE_DEVICES.items():
        device = f"@n.x1.{name.lower()}.nsg13_lv_{polarity}"
        lines.append(f"let margin_{name.lower()}_mv = 1000 * (abs({device}[vds]) - abs({device}[vdss]))")
        lines.append(f"echo \"margin_{name.lower()}_mv = $&margin_{name.lower()}_mv\"")
    return "\n".join(lines)


def render_noise_deck(case, netlist=NETLIST):
    setting = case_settings(case)
    netlist = Path(netlist)
    if not netlist.is_file():
        raise SizingError(f"{netlist} is missing, run `make netlists` to write the op amp netlist")
    values = {"netlist": str(netlist), "mos": setting["mos"], "res": setting["res"], "cap": setting["cap"],
              "temperature": f"{setting['temperature']:g}", "supply": f"{setting['supply']:g}",
              "margins": margin_lines()}
    try:
        return string.Template(NOISE_DECK.read_text()).substitute(values)
    except (KeyError, ValueError) as error:
        raise SizingError(f"{NOISE_DECK} has a field that the sizing does not fill: {error}") from error


def saturation(figures):
    """The first-stage margins in V, and the devices out of saturation with their margins."""
    margins = {name: figures[f"margin_{name.lower()}_mv"] / 1000 for name in FIRST_STAGE_DEVICES}
    return margins, [f"{name} {1000 * margin:.0f} mV" for name, margin in margins.items() if margin <= 0]


@dataclass
class OpampNoise:
    case: str
    run: str
    margins: dict  # V
    factor: object  # runs.NoiseFactor
    figures: dict
    outside: list  # devices out of saturation, which the sizing reports as an unmet check


def opamp_noise(case, figures, frequency, density, run, feedback, cc):
    """n and the flicker excess of the op amp's own run, with the first stage checked for saturation."""
    margins, outside = saturation(figures)
    setting = case_settings(case)
    sample = FirstStageRun(run, setting["mos"], setting["temperature"], setting["supply"], figures, frequency,
                           density)
    # The flicker excess is weighted by a single pole at f gm1 / (2 pi Cc), as runs.noise_factor does it.
    factor = noise_factor(sample, feedback, cc)
    return OpampNoise(case, run, margins, factor, figures, outside)


def run_opamp_noise(case, folder, netlist, feedback, cc):
    output = run_ngspice("opamp_noise.sp", render_noise_deck(case, netlist), folder)
    figures = parse_figures(output, NOISE_FIGURES)
    frequency, density = parse_spectrum(Path(folder) / "inoise.txt")
    return opamp_noise(case, figures, frequency, density, Path(folder).name, feedback, cc)


def noise_runs(cases=("sizing", "slow_hot"), work=WORK, netlist=NETLIST, cc=STAGE["cc"], spread=STAGE["cap_spread"]):
    """The loop's noise bandwidth and the op amp's own n for each case, one run folder each."""
    work = Path(work)
    scale = {"sizing": 1 - spread, "slow_hot": 1 + spread, "tt_27": 1.0}
    result = {}
    for case in cases:
        loop = run_loop(case, work / f"loop_noise_{case}", netlist)
        result[case] = (loop, run_opamp_noise(case, work / f"opamp_noise_{case}", netlist,
                                              loop.figures["feedback_state"], cc * scale[case]))
    return result


def measured_noise_budget(capacitance, parasitic, opamp, loop, temperature, limit, target=1.0, name="Noise"):
    """The noise budget with the op amp term from the loop's noise bandwidth and the op amp's own n."""
    terms = [
        ("Sampled on Cs and Cf", math.sqrt(sampled_noise(capacitance, parasitic, temperature))),
        ("Op amp during amplify, measured noise bandwidth",
         math.sqrt(measured_amplifier_noise(opamp.factor.total, opamp.factor.gm1, loop.figures["feedback_state"],
                                            loop.bandwidth, temperature))),
    ]
    return Budget(name, terms, positive("limit", limit), target, rss=True).require()


def noise_lines(runs, cc=STAGE["cc"], spread=STAGE["cap_spread"]):
    """Markdown lines for doc/mdac_sizing.md from noise_runs."""
    scale = {"sizing": 1 - spread, "slow_hot": 1 + spread, "tt_27": 1.0}
    rows = ["| Case | Loop run | Feedback factor | Noise bandwidth | f gm1 / (4 Cc) | Op amp run | gm1 | n white "
            "| Flicker | n | Smallest vds - vdss |",
            "|---|---|---|---|---|---|---|---|---|---|---|"]
    for case, (loop, opamp) in runs.items():
        feedback = loop.figures["feedback_state"]
        single = single_pole_bandwidth(opamp.factor.gm1, feedback, cc * scale[case])
        device = min(opamp.margins, key=opamp.margins.get)
        rows.append(f"| {case} | {loop.run} | {feedback:.3f} | {loop.bandwidth / 1e6:.1f} MHz "
                    f"| {single / 1e6:.1f} MHz | {opamp.run} | {opamp.factor.gm1 * 1e3:.3f} mS "
                    f"| {opamp.factor.white:.2f} | {100 * opamp.factor.flicker:.1f}% | {opamp.factor.total:.2f} "
                    f"| {opamp.margins[device] * 1e3:.0f} mV ({device}) |")
    text = ("The op amp term takes the noise bandwidth of the loop bench's zero state, the integral of "
            "|T / (1 + T)|^2 over 100 Hz to 10 GHz, with the bench's own feedback factor. Its input noise is "
            "2 n 4kT (2/3) / gm1, with n and gm1 from a .noise run of the op amp netlist at its amplify operating "
            "point (mdac/sizing/opamp_noise.sp), so the term is 4 n kT NBW / (3 f^2 gm1). With NBW = f gm1 / (4 Cc) "
            "it is the single-pole term n kT / (3 f Cc) of EQ 58.")
    return [text, ""] + rows
