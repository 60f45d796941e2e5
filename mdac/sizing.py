import math
import os
import re
import shutil
import string
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

import mdac.comparator

# OP AMP DEVICES
# Finger width, length and finger count of every device of mdac_ota, which mdac/xschem/draw_ota.py
# draws and a test holds the netlist to. Capacitors and resistors give width and length only.
OTA = {
    # bias from IBIAS, 10 uA into four fingers
    "MB0": ("2u", "1u", 4), "MB1": ("2u", "1u", 4), "MB2": ("2.5u", "1u", 6),
    "MB3": ("2u", "1u", 8), "RREP": ("0.5u", "13.2u"), "MB4": ("2.5u", "0.5u", 8),
    "MB5": ("2u", "1u", 8), "RCAS": ("0.5u", "51.6u"), "MB6": ("2.5u", "0.5u", 6),
    # first stage, 160 uA tail
    "MT": ("2.5u", "1u", 96), "M1P": ("2.5u", "0.5u", 32), "M1N": ("2.5u", "0.5u", 32),
    "MCP": ("2.5u", "0.5u", 24), "MCN": ("2.5u", "0.5u", 24), "MNCP": ("2u", "0.5u", 10), "MNCN": ("2u", "0.5u", 10),
    "MLPA": ("2u", "0.5u", 4), "MLPB": ("2u", "0.5u", 4), "MLNA": ("2u", "0.5u", 4), "MLNB": ("2u", "0.5u", 4),
    "MSH": ("1u", "0.13u", 1),
    # gain boosters of the NMOS cascodes
    "MBSP": ("2u", "0.5u", 2), "MBSN": ("2u", "0.5u", 2), "MBIP": ("2.5u", "1u", 1), "MBIN": ("2.5u", "1u", 1),
    # second stage and compensation
    "M2P": ("2u", "0.5u", 12), "M2N": ("2u", "0.5u", 12), "M2LP": ("2.5u", "0.5u", 36), "M2LN": ("2.5u", "0.5u", 36),
    "RZP": ("0.5u", "6u"), "RZN": ("0.5u", "6u"), "CCP": ("21.55u", "21.55u"), "CCN": ("21.55u", "21.55u"),
    # CMFB reference and switched capacitors
    "MRA": ("2u", "0.5u", 1), "MRB": ("2u", "0.5u", 1), "RREF": ("0.5u", "6.1u"), "MRL": ("2.5u", "0.5u", 6),
    "MI1": ("1u", "0.13u", 1), "MI2": ("2u", "0.13u", 1),
    "CSP": ("11.5u", "11.5u"), "CSN": ("11.5u", "11.5u"), "CRP": ("8.1u", "8.1u"), "CRN": ("8.1u", "8.1u"),
    "CMFB_SWITCH_N": ("0.5u", "0.13u", 1), "CMFB_SWITCH_P": ("1u", "0.13u", 1),
}


def finger(name):
    """A device of OTA as the first-stage noise table wants it: one finger's w and l in metres, fingers."""
    w, l, fingers = OTA[name]
    return {"w": float(w[:-1]) * 1e-6, "l": float(l[:-1]) * 1e-6, "fingers": fingers}


# FIRST STAGE DEVICES
# current is per side.
FIRST_STAGE = {
    "pair": {**finger("M1P"), "current": 80e-6},
    "pmos_cascode": {**finger("MCP"), "current": 80e-6},
    "nmos_cascode": {**finger("MNCP"), "current": 80e-6},
    "nmos_load": {**finger("MLPA"), "fingers": 2 * OTA["MLPA"][2], "current": 80e-6},
}

# STAGE
STAGE = {
    "full_scale": 1.0,  # V differential
    "bits": 10,
    "stage_bits": 1,  # B, the thesis's per-stage resolution less one
    "vref": 0.5,
    "clock": 20e6,
    "unit_side": 9.08e-6,
    "mim_area_cap": 1.5e-3,  # F/m2
    "mim_edge_cap": 4e-11,  # F/m
    "mim_mismatch": 0.01,  # sigma of a 1 um2 unit
    "units": 4,
    "parasitic_ratio": 0.2,  # Cp over Cs + Cf
    "cap_spread": 0.10,
    "cc": 0.7e-12,
    "next_stage_unit": 0.5e-12,
    "wiring": 0.13e-12,
    "noise_temperature": 125.0,
    "amplify": 23.5e-9,
    "slew_allowance": 3.5e-9,
    "output_step": 0.36,
    "settling_fraction": 3e-4,
    "swing_gain_db": 74.0,
    "ratio_error": 5e-4,
    "charge_injection": 80e-6,
    "opamp_offset": 50e-6,
    "reference_settling": 40e-6,
    "gm2": 2e-3,
    "first_stage_cap": (0.1e-12, 0.15e-12),
    "nulling_resistor": (2860.0, 3550.0),  # rppd 0.5 um / 6 um at fast_cold and slow_hot
    "second_stage": 380e-6,
    "boosters": 80e-6,
    "cmfb_and_bias": 100e-6,
    "dynamic": 80e-6,
    "supply_limit": 1e-3,
    "phase_margin_limit": 60.0,
}

# First-stage runs, one folder each under build/sizing
RUNS = {
    "tt_27": {"corner": "mos_tt", "temperature": 27.0, "supply": 1.2},
    "tt_125": {"corner": "mos_tt", "temperature": 125.0, "supply": 1.2},
    "slow_hot": {"corner": "mos_ss", "temperature": 125.0, "supply": 1.08},
}

# Headroom and gain runs of the op amp, one folder a case under build/sizing
HEADROOM_CASES = [(process, temperature, shift) for process, temperature in (("ss", -40), ("ss", 125), ("ff", 125))
                  for shift in (-42, 0, 42)]
HEADROOM_SUPPLY = 1.08
HEADROOM_MODELS = {  # MOS, resistor and capacitor sections of the kit's corner libraries
    ("ss", -40): ("mos_ss", "res_wcs", "cap_wcs"),
    ("ss", 125): ("mos_ss", "res_wcs", "cap_wcs"),
    ("ff", 125): ("mos_ff", "res_bcs", "cap_bcs"),
}
HEADROOM_DEVICES = ("XMT", "XM1P", "XMCP", "XMNCP", "XMLPA", "XM2P", "XM2LP")
HEADROOM_FIGURES = ("dc_gain_db", "swing_gain_db", "swing_weakest_v", "output_cm_v", "input_cm_v", "supply_ua") + \
    tuple(f"margin_{name.lower()}_mv" for name in HEADROOM_DEVICES)

BOLTZMANN = 1.380649e-23
ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "mdac" / "sizing" / "first_stage_noise.sp"
HEADROOM_DECK = ROOT / "mdac" / "sizing" / "headroom.sp"
NETLIST = ROOT / "build" / "spice" / "mdac_ota.spice"
WORK = ROOT / "build" / "sizing"
DOC = ROOT / "doc" / "mdac_sizing.md"
PDK_ROOT = Path("/opt/pdk")
NGSPICE_DIR = PDK_ROOT / "ihp-sg13g2" / "libs.tech" / "ngspice"
COMMAND = "python -m mdac.sizing"

WHITE_BAND = (10e6, 100e6)  # Hz, where the first stage's input noise is flat
FLICKER_BAND = (1e3, 10e6)  # Hz, from the noise bench's lower limit to the white band
FIGURES = ("gm1", "id1", "margin_pair", "margin_pmos_cascode", "margin_nmos_cascode", "margin_nmos_load",
           "tail_v", "pmos_cascode_gate", "nmos_cascode_gate", "load_gate")
DEVICE_FIELDS = ("w", "l", "fingers", "current")
DEVICE_LABELS = {"pair": "input pair", "pmos_cascode": "PMOS cascode", "nmos_cascode": "NMOS cascode",
                 "nmos_load": "NMOS load"}


class SizingError(ValueError):
    pass


class BudgetError(SizingError):
    def __init__(self, budget):
        self.budget = budget
        super().__init__(f"{budget.name} does not close: {budget.total:.4g} is {100 * budget.fraction:.1f}% "
                         f"of {budget.limit:.4g}, above {100 * budget.target:.0f}%")


# INPUT CHECKS

def positive(name, value):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
        raise SizingError(f"{name} must be a positive number, got {value!r}")
    return float(value)


def nonnegative(name, value):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value < 0:
        raise SizingError(f"{name} must be a number of zero or more, got {value!r}")
    return float(value)


def require_keys(table, keys, what):
    if not isinstance(table, dict):
        raise SizingError(f"{what} must be a dict, got {type(table).__name__}")
    missing = [key for key in keys if key not in table]
    if missing:
        raise SizingError(f"{what} lacks {', '.join(missing)}")


def check_stage(stage):
    require_keys(stage, STAGE, "the stage inputs")
    if "comparator" in stage:
        raise SizingError("the stage inputs set a comparator capacitance, but the sizing takes it from "
                          "INPUT_CAP in mdac/comparator.py")
    for name, value in stage.items():
        for item in value if isinstance(value, tuple) else (value,):
            positive(name, item)
    for name in ("bits", "stage_bits", "units"):
        if not isinstance(stage[name], int):
            raise SizingError(f"{name} must be a whole number, got {stage[name]!r}")
    if stage["cap_spread"] >= 1:
        raise SizingError(f"cap_spread is a fraction, got {stage['cap_spread']!r}")


def comparator_input_cap():
    """The most a comparator may put on each side of the stage input, from the comparator's own table."""
    if not hasattr(mdac.comparator, "INPUT_CAP"):
        raise SizingError("mdac/comparator.py sets no INPUT_CAP")
    return positive("INPUT_CAP of mdac/comparator.py", mdac.comparator.INPUT_CAP)


def check_devices(devices):
    require_keys(devices, FIRST_STAGE, "the device table")
    for name in FIRST_STAGE:
        require_keys(devices[name], DEVICE_FIELDS, f"device {name}")
        for key in DEVICE_FIELDS:
            positive(f"{name} {key}", devices[name][key])
        if not isinstance(devices[name]["fingers"], int):
            raise SizingError(f"{name} fingers must be a whole number, got {devices[name]['fingers']!r}")


# THESIS EQUATIONS

def thermal(temperature):
    kelvin = temperature + 273.15
    if not kelvin > 0:
        raise SizingError(f"temperature {temperature!r} C is below absolute zero")
    return BOLTZMANN * kelvin


def ktc_noise(capacitance, temperature):
    """rms kT/C noise of one sampled capacitor (section 2.3.1, Table 2)."""
    return math.sqrt(thermal(temperature) / positive("capacitance", capacitance))


def sampled_noise(capacitance, parasitic, temperature):
    """Input-referred variance of the differential flip-around stage, Cs = Cf = capacitance (EQ 54, both halves)."""
    total = 2 * positive("capacitance", capacitance)
    return 2 * thermal(temperature) * (total + nonnegative("parasitic", parasitic)) / total ** 2


def amplifier_noise(factor, feedback, cc, temperature):
    """Input-referred variance of a Miller op amp in the stage, EQ 58 of Appendix 2 with Cc for CLT, times n."""
    return positive("noise factor", factor) * thermal(temperature) / (
        3 * positive("feedback factor", feedback) * positive("Cc", cc))


def feedback_factor(unit, opamp, stage_bits=1):
    """EQ 30."""
    return positive("unit", unit) / (2 ** stage_bits * unit + nonnegative("opamp", opamp))


def load_terms(unit, opamp, next_unit, comparator, wiring=0.0, stage_bits=1):
    """The terms of EQ 31, plus wiring, which the thesis leaves out."""
    positive("unit", unit)
    nonnegative("opamp", opamp)
    return {
        "series": unit * ((2 ** stage_bits - 1) * unit + opamp) / (2 ** stage_bits * unit + opamp),
        "next_stage": 2 ** stage_bits * nonnegative("next_unit", next_unit),
        "comparators": (2 ** (stage_bits + 1) - 2) * nonnegative("comparator", comparator),
        "wiring": nonnegative("wiring", wiring),
    }


def load_capacitance(unit, opamp, next_unit, comparator, wiring=0.0, stage_bits=1):
    return sum(load_terms(unit, opamp, next_unit, comparator, wiring, stage_bits).values())


def minimum_gain(bits, stage_bits, unit, opamp):
    """EQ 38."""
    return 2 ** (bits - stage_bits) * (2 ** stage_bits * positive("unit", unit) + nonnegative("opamp", opamp)) / unit


def time_constants(bits):
    """EQ 39, time constants to settle to 1/2^N."""
    return positive("bits", bits) * math.log(2.0)


def stage_requirements(bits, stage_bits, clock, feedback, full_scale):
    """Table 5 of section 4.3, as bounds."""
    return {
        "gain": 2 ** (bits - stage_bits) / positive("feedback factor", feedback),
        "time_constant": 1 / (2 * positive("clock", clock) * time_constants(bits)),
        "capacitor_match": 1 / 2 ** bits,
        "noise": positive("full scale", full_scale) / 2 ** bits,
    }


def slew_time(step, current, cc):
    return positive("step", step) * positive("Cc", cc) / positive("current", current)


def crossover(gm1, feedback, cc):
    return positive("feedback factor", feedback) * positive("gm1", gm1) / (2 * math.pi * positive("Cc", cc))


def phase_margin(gm1, gm2, feedback, cc, load, first_stage_cap, nulling_resistor):
    """Two-pole Miller loop with a nulling resistor, in degrees at the loop crossover f gm1 / Cc."""
    wc = 2 * math.pi * crossover(gm1, feedback, cc)
    c1 = positive("C1", first_stage_cap)
    cl = positive("load", load)
    rz = positive("Rz", nulling_resistor)
    second = positive("gm2", gm2) * cc / (c1 * cc + c1 * cl + cc * cl)
    third = 1 / (rz * c1)
    zero = math.atan(wc * cc * (1 / gm2 - rz))  # a lag for Rz below 1/gm2, a lead above
    return 90 - math.degrees(math.atan(wc / second) + math.atan(wc / third) + zero)


# BUDGETS

@dataclass
class Budget:
    name: str
    terms: list
    limit: float
    target: float = 0.8
    rss: bool = False

    @property
    def total(self):
        if self.rss:
            return math.sqrt(sum(value ** 2 for _, value in self.terms))
        return sum(value for _, value in self.terms)

    @property
    def fraction(self):
        return self.total / self.limit

    @property
    def closes(self):
        return self.total <= self.target * self.limit * (1 + 1e-12)

    def require(self):
        if not self.closes:
            raise BudgetError(self)
        return self


def noise_budget(capacitance, parasitic, cc, factor, feedback, temperature, limit, target=1.0, name="Noise"):
    terms = [
        ("Sampled on Cs and Cf", math.sqrt(sampled_noise(capacitance, parasitic, temperature))),
        ("Op amp during amplify", math.sqrt(amplifier_noise(factor, feedback, cc, temperature))),
    ]
    return Budget(name, terms, positive("limit", limit), target, rss=True).require()


def residue_budget(gain_db, feedback, output_range, linear_time, loop_crossover, ratio_error, largest_difference,
                   allocations, limit, target=0.8, name="Residue error"):
    gain = 10 ** (positive("gain", gain_db) / 20)
    terms = [
        ("Static gain error",
         positive("output range", output_range) / (gain * positive("feedback factor", feedback))),
        ("Linear settling", output_range * math.exp(-2 * math.pi * positive("crossover", loop_crossover)
                                                    * positive("linear time", linear_time))),
        ("Extracted Cs/Cf ratio", positive("ratio error", ratio_error) * positive("difference", largest_difference)),
    ]
    terms += [(label, nonnegative(label, value)) for label, value in allocations]
    return Budget(name, terms, positive("limit", limit), target).require()


def supply_budget(branches, limit, target=0.8):
    terms = [(label, nonnegative(label, value)) for label, value in branches]
    return Budget("Supply current", terms, positive("limit", limit), target).require()


def slew_budget(step, current, cc, allowance):
    terms = [("Slewing", slew_time(step, current, cc))]
    return Budget("Slewing", terms, positive("allowance", allowance), 1.0).require()


def judged(build, *args, **kwargs):
    """A budget that does not close is kept for the report rather than stopping it."""
    try:
        return build(*args, **kwargs)
    except BudgetError as error:
        return error.budget


# FIRST STAGE NOISE RUN

@dataclass
class FirstStageRun:
    name: str
    corner: str
    temperature: float
    supply: float
    figures: dict
    frequency: list
    density: list  # input-referred, V/sqrt(Hz)


@dataclass
class NoiseFactor:
    run: str
    gm1: float
    white_density: float
    white: float
    flicker: float

    @property
    def total(self):
        return self.white * (1 + self.flicker)


def kit_corners():
    library = NGSPICE_DIR / "models" / "cornerMOSlv.lib"
    if not library.is_file():
        raise SizingError(f"the kit's model library {library} is missing")
    return set(re.findall(r"^\.LIB\s+(\S+)", library.read_text(), re.MULTILINE | re.IGNORECASE))


def render_deck(devices, corner, temperature, supply):
    check_devices(devices)
    if corner not in kit_corners():
        raise SizingError(f"corner {corner!r} is not a section of the kit's cornerMOSlv.lib")
    values = {
        "corner": corner,
        "temperature": f"{float(temperature):g}",
        "supply": f"{positive('supply', supply):g}",
        "tail_current": f"{2 * devices['pair']['current']:.6g}",
    }
    for name in FIRST_STAGE:
        device = devices[name]
        values.update({f"{name}_w": f"{device['w']:.6g}", f"{name}_l": f"{device['l']:.6g}",
                       f"{name}_fingers": str(device["fingers"])})
    try:
        return string.Template(DECK.read_text()).substitute(values)
    except (KeyError, ValueError) as error:
        raise SizingError(f"{DECK} has a field the device table does not fill: {error}") from error


def deck_parameter(name):
    match = re.search(rf"^\.param\b.*\b{name}=([0-9.eE+-]+)", DECK.read_text(), re.MULTILINE)
    if match is None:
        raise SizingError(f"{DECK} sets no parameter {name}")
    return float(match[1])


def parse_figures(text, names):
    found = {}
    for line in text.splitlines():
        match = re.match(r"^(\w+) = (\S+)\s*$", line)
        if match and match[1] in names:
            if match[1] in found:
                raise SizingError(f"{match[1]} was printed twice")
            try:
                found[match[1]] = float(match[2])
            except ValueError as error:
                raise SizingError(f"{match[1]} is not a number: {match[2]!r}") from error
            if not math.isfinite(found[match[1]]):
                raise SizingError(f"{match[1]} is not finite: {match[2]!r}")
    missing = [name for name in names if name not in found]
    if missing:
        raise SizingError(f"the run did not print {', '.join(missing)}")
    return found


def parse_spectrum(path):
    path = Path(path)
    if not path.is_file():
        raise SizingError(f"{path} is missing, so the .noise run wrote no spectrum")
    frequency, density = [], []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        fields = line.split()
        try:
            point, value = (float(item) for item in fields)
        except ValueError as error:
            raise SizingError(f"{path} line {number} is not a frequency and a density: {line!r}") from error
        if not (math.isfinite(point) and math.isfinite(value) and value > 0):
            raise SizingError(f"{path} line {number} has no usable density: {line!r}")
        if frequency and point <= frequency[-1]:
            raise SizingError(f"{path} line {number} does not rise in frequency: {line!r}")
        frequency.append(point)
        density.append(value)
    if len(frequency) < 20:
        raise SizingError(f"{path} holds {len(frequency)} points, too few for a spectrum")
    return frequency, density


def run_ngspice(deck_name, deck, folder):
    """Runs one deck in a fresh folder with the kit's .spiceinit and returns its standard output."""
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        raise SizingError("ngspice is not on the PATH")
    spiceinit = NGSPICE_DIR / ".spiceinit"
    if not spiceinit.is_file():
        raise SizingError(f"{spiceinit} is missing")

    # A stale result must never be read back, so the folder starts empty.
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    (folder / deck_name).write_text(deck)
    # ngspice 45 loads devices on two threads whatever OMP_NUM_THREADS says, so the copy sets one.
    (folder / ".spiceinit").write_text(spiceinit.read_text() + "\nset num_threads=1\n")

    environment = dict(os.environ, PDK_ROOT=str(PDK_ROOT), PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    run = subprocess.run([ngspice, "-b", deck_name], cwd=folder, env=environment, capture_output=True, text=True)
    log = run.stdout + run.stderr
    (folder / "run.log").write_text(log)
    if run.returncode != 0:
        raise SizingError(f"ngspice exited with {run.returncode} in {folder}, see run.log")
    errors = [line for line in log.splitlines() if re.match(r"^\s*error\b", line, re.IGNORECASE)]
    if errors:
        raise SizingError(f"ngspice reported in {folder}:\n" + "\n".join(errors))
    return run.stdout


def run_first_stage(name, devices, corner, temperature, supply, folder):
    if shutil.which("ngspice") is None:
        raise SizingError("ngspice is not on the PATH")
    deck = render_deck(devices, corner, temperature, supply)
    output = run_ngspice("first_stage_noise.sp", deck, folder)
    figures = parse_figures(output, FIGURES)
    frequency, density = parse_spectrum(Path(folder) / "inoise.txt")
    return FirstStageRun(name, corner, float(temperature), float(supply), figures, frequency, density)


def noise_factor(run, feedback, cc):
    """n as the half circuit's input-referred white noise over 4kT(2/3)/gm1, and the flicker excess."""
    gm1 = positive("gm1", run.figures["gm1"])
    spectrum = list(zip(run.frequency, run.density))
    white = [value ** 2 for point, value in spectrum if WHITE_BAND[0] <= point <= WHITE_BAND[1]]
    if not white:
        raise SizingError(f"run {run.name} has no point between {WHITE_BAND[0]:g} and {WHITE_BAND[1]:g} Hz")
    floor = min(white)
    single = 4 * thermal(run.temperature) * (2 / 3) / gm1

    # Flicker is weighted by the closed loop's single pole, as the op amp term integrates it.
    bandwidth = crossover(gm1, feedback, cc)
    points = [(point, (value ** 2 - floor) / (1 + (point / bandwidth) ** 2))
              for point, value in spectrum if FLICKER_BAND[0] <= point <= FLICKER_BAND[1]]
    if len(points) < 2:
        raise SizingError(f"run {run.name} has too few points between {FLICKER_BAND[0]:g} and {FLICKER_BAND[1]:g} Hz")
    excess = sum((high - low) * (max(a, 0) + max(b, 0)) / 2 for (low, a), (high, b) in zip(points, points[1:]))
    flicker = excess / (floor * math.pi / 2 * bandwidth)
    return NoiseFactor(run.name, gm1, math.sqrt(floor), floor / (2 * single), flicker)


def smallest_margin(run):
    names = [name for name in FIGURES if name.startswith("margin_")]
    name = min(names, key=lambda item: run.figures[item])
    return name.removeprefix("margin_"), run.figures[name]


# HEADROOM AND GAIN

def headroom_run_name(process, temperature, shift):
    return f"headroom_{process}_{temperature}C_cm{shift:+d}mV"


def render_headroom_deck(process, temperature, shift, netlist=NETLIST):
    if (process, temperature, shift) not in HEADROOM_CASES:
        raise SizingError(f"{(process, temperature, shift)!r} is not one of the nine headroom cases")
    netlist = Path(netlist)
    if not netlist.is_file():
        raise SizingError(f"{netlist} is missing, run `make netlists` to write the op amp netlist")
    mos, resistor, capacitor = HEADROOM_MODELS[(process, temperature)]
    if mos not in kit_corners():
        raise SizingError(f"corner {mos!r} is not a section of the kit's cornerMOSlv.lib")
    values = {"netlist": str(netlist), "mos": mos, "res": resistor, "cap": capacitor,
              "temperature": f"{temperature:g}", "supply": f"{HEADROOM_SUPPLY:g}", "shift": f"{shift / 1000:g}"}
    try:
        return string.Template(HEADROOM_DECK.read_text()).substitute(values)
    except (KeyError, ValueError) as error:
        raise SizingError(f"{HEADROOM_DECK} has a field that sizing.py does not fill: {error}") from error


def headroom_row(process, temperature, shift, figures, run):
    margins = {name: figures[f"margin_{name.lower()}_mv"] for name in HEADROOM_DEVICES}
    device = min(margins, key=margins.get)
    return {"process": process, "temperature": temperature, "shift_mv": shift,
            "dc_gain_db": figures["dc_gain_db"], "swing_gain_db": figures["swing_gain_db"],
            "margin_mv": margins[device], "device": device, "run": run, "supply_ua": figures["supply_ua"]}


def run_headroom(process, temperature, shift, folder, netlist=NETLIST):
    deck = render_headroom_deck(process, temperature, shift, netlist)
    output = run_ngspice("headroom.sp", deck, folder)
    return headroom_row(process, temperature, shift, parse_figures(output, HEADROOM_FIGURES), Path(folder).name)


def headroom_runs(work=WORK, netlist=NETLIST):
    return [run_headroom(process, temperature, shift,
                         Path(work) / headroom_run_name(process, temperature, shift), netlist)
            for process, temperature, shift in HEADROOM_CASES]


def headroom_table(rows, swing_gain_db=STAGE["swing_gain_db"]):
    """Markdown lines for the headroom and gain table.

    Each row is one op amp run at 1.08 V: process ("ss" or "ff"), temperature (-40 or 125), shift_mv (-42, 0 or 42),
    dc_gain_db, swing_gain_db, margin_mv (the smallest vds - vdss of HEADROOM_DEVICES at zero output), device (the
    device it belongs to) and run, the name of the run.
    """
    if not isinstance(rows, list):
        raise SizingError("headroom rows must be a list")
    fields = ("process", "temperature", "shift_mv", "dc_gain_db", "swing_gain_db", "margin_mv", "device", "run")
    measured = {}
    for index, row in enumerate(rows):
        require_keys(row, fields, f"headroom row {index}")
        case = (row["process"], row["temperature"], row["shift_mv"])
        if case not in HEADROOM_CASES:
            raise SizingError(f"headroom row {index} is not one of the nine cases: {case!r}")
        if case in measured:
            raise SizingError(f"headroom row {index} repeats {case!r}")
        for key in ("dc_gain_db", "swing_gain_db", "margin_mv"):
            value = row[key]
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise SizingError(f"headroom row {index} {key} is not a number: {value!r}")
        if row["device"] not in HEADROOM_DEVICES:
            raise SizingError(f"headroom row {index} names no device of the margin list: {row['device']!r}")
        if not isinstance(row["run"], str) or not row["run"].strip():
            raise SizingError(f"headroom row {index} does not name its run")
        measured[case] = row

    if not measured:
        return ["No op amp runs have been added yet, so the headroom and gain table has no rows. "
                "Each of the nine cases still has to be measured."]
    lines = ["| Corner | VDD | CM shift | DC gain | Swing gain | Smallest vds - vdss | Device | Margin sign | Run "
             "| Status |",
             "|---|---|---|---|---|---|---|---|---|---|"]
    for process, temperature, shift in HEADROOM_CASES:
        row = measured.get((process, temperature, shift))
        case = f"| {process} {temperature} C | {HEADROOM_SUPPLY:.2f} V | {shift:+d} mV |"
        if row is None:
            lines.append(case + " | | | | | | | not measured |")
            continue
        met = row["swing_gain_db"] >= swing_gain_db
        sign = "positive" if row["margin_mv"] > 0 else "negative"
        lines.append(case + f" {row['dc_gain_db']:.1f} dB | {row['swing_gain_db']:.1f} dB | {row['margin_mv']:.0f} mV "
                            f"| {row['device']} | {sign} | {row['run']} | {'met' if met else 'not met'} |")
    return lines


def headroom_check(rows, swing_gain_db):
    requirement = f"at least {swing_gain_db:g} dB in each of the {len(HEADROOM_CASES)} cases"
    if len(rows) < len(HEADROOM_CASES):
        return Check("Swing gain in the headroom cases", requirement,
                     f"{len(rows)} of {len(HEADROOM_CASES)} cases measured", False)
    weakest = min(rows, key=lambda row: row["swing_gain_db"])
    return Check("Swing gain in the headroom cases", requirement,
                 f"{weakest['swing_gain_db']:.1f} dB, the least (run {weakest['run']})",
                 weakest["swing_gain_db"] >= swing_gain_db)


# SIZING

@dataclass
class Check:
    name: str
    requirement: str
    value: str
    met: bool


@dataclass
class Sizing:
    stage: dict
    devices: dict
    runs: dict
    values: dict = field(default_factory=dict)
    budgets: dict = field(default_factory=dict)
    factors: dict = field(default_factory=dict)
    margins: list = field(default_factory=list)
    checks: list = field(default_factory=list)
    headroom: list = field(default_factory=list)
    headroom_rows: list = field(default_factory=list)

    @property
    def unmet(self):
        return [budget.name for budget in self.budgets.values() if not budget.closes] + \
               [check.name for check in self.checks if not check.met]


def size(stage=STAGE, devices=FIRST_STAGE, runs=None, headroom_rows=None, work=WORK):
    check_stage(stage)
    check_devices(devices)
    if runs is None:
        runs = {name: run_first_stage(name, devices, folder=work / name, **setting) for name, setting in RUNS.items()}
    require_keys(runs, RUNS, "the first-stage runs")
    result = Sizing(stage, devices, runs)
    value = result.values
    bits, stage_bits = stage["bits"], stage["stage_bits"]
    spread = stage["cap_spread"]
    hot = stage["noise_temperature"]

    # CAPACITORS
    side = stage["unit_side"]
    value["unit"] = stage["mim_area_cap"] * side ** 2 + stage["mim_edge_cap"] * 4 * side
    value["c"] = c = value["unit"] * stage["units"]
    value["cp"] = cp = stage["parasitic_ratio"] * 2 * c
    value["f"] = f = feedback_factor(c, cp, stage_bits)
    value["comparator"] = comparator_input_cap()
    value["load_terms"] = load_terms(c, cp, stage["next_stage_unit"], value["comparator"], stage["wiring"],
                                     stage_bits)
    value["load"] = load = sum(value["load_terms"].values())
    lsb = stage["full_scale"] / 2 ** bits
    area = side ** 2 * 1e12
    value["ratio_sigma"] = math.sqrt(2) * stage["mim_mismatch"] / math.sqrt(area) / math.sqrt(stage["units"])

    # NOISE
    cc = stage["cc"]
    cases = {"sizing": (-spread, "tt_125"), "slow_hot": (spread, "slow_hot")}
    for case, (scale, run) in cases.items():
        result.factors[run] = noise_factor(runs[run], f, cc * (1 + scale))
    result.factors["tt_27"] = noise_factor(runs["tt_27"], f, cc)
    value["noise_limit"] = lsb / 4
    for case, (scale, run) in cases.items():
        result.budgets[f"noise_{case}"] = judged(
            noise_budget, c * (1 + scale), cp * (1 + scale), cc * (1 + scale), result.factors[run].total, f, hot,
            value["noise_limit"], name=f"Noise, {'sizing case' if case == 'sizing' else case}")
    sizing_noise = result.budgets["noise_sizing"]
    value["noise_left"] = math.sqrt(max(value["noise_limit"] ** 2 - sizing_noise.total ** 2, 0))

    # GAIN AND SETTLING
    value["gain_min"] = minimum_gain(bits, stage_bits, c, cp)
    value["gain_min_ideal"] = minimum_gain(bits, stage_bits, c, 0)
    value["swing_gain"] = 10 ** (stage["swing_gain_db"] / 20)
    value["constants_eq39"] = time_constants(bits)
    value["requirements"] = stage_requirements(bits, stage_bits, stage["clock"], f, stage["full_scale"])
    value["linear_time"] = linear = stage["amplify"] - stage["slew_allowance"]
    value["constants"] = math.log(1 / stage["settling_fraction"])
    value["tau_max"] = linear / value["constants"]
    value["crossover_needed"] = 1 / (2 * math.pi * value["tau_max"])
    value["gm1_needed"] = 2 * math.pi * value["crossover_needed"] * cc * (1 + spread) / f
    value["crossover_tt"] = crossover(runs["tt_27"].figures["gm1"], f, cc)
    value["crossover_slow_hot"] = crossover(runs["slow_hot"].figures["gm1"], f, cc * (1 + spread))

    # SLEW
    current = devices["pair"]["current"]
    value["slew_rate_tt"] = current / cc
    value["slew_time_tt"] = slew_time(stage["output_step"], current, cc)
    value["slew_rate_slow_hot"] = current / (cc * (1 + spread))
    result.budgets["slew"] = judged(slew_budget, stage["output_step"], current, cc * (1 + spread),
                                    stage["slew_allowance"])
    value["dac_time_left"] = stage["slew_allowance"] - result.budgets["slew"].total
    value["second_stage_needed"] = current + load * (1 + spread) * value["slew_rate_slow_hot"]
    value["second_stage_side"] = stage["second_stage"] / 2

    # RESIDUE
    allocations = [("Charge injection and clock feedthrough", stage["charge_injection"]),
                   ("Systematic op amp offset", stage["opamp_offset"]),
                   ("Reference settling", stage["reference_settling"])]
    value["largest_difference"] = stage["vref"] * (1 - 1 / 2 ** (stage_bits + 1))
    value["residue_limit"] = lsb / 2 * 2 ** stage_bits
    for case, loop in (("needed", value["crossover_needed"]), ("table", value["crossover_slow_hot"])):
        result.budgets[f"residue_{case}"] = judged(
            residue_budget, stage["swing_gain_db"], f, stage["vref"], linear, loop, stage["ratio_error"],
            value["largest_difference"], allocations, value["residue_limit"],
            name="Residue error at the " + ("needed crossover" if case == "needed" else "device table's crossover"))

    # SUPPLY
    branches = [("First stage tail", 2 * current), ("Second stage, both sides", stage["second_stage"]),
                ("Gain-boost amplifiers, four", stage["boosters"]),
                ("CMFB, replica VCMI and bias branches", stage["cmfb_and_bias"]),
                ("Comparators, logic, clock buffers, bootstrap (dynamic)", stage["dynamic"])]
    result.budgets["supply"] = judged(supply_budget, branches, stage["supply_limit"])
    value["supply_with_slew"] = result.budgets["supply"].total + 2 * max(
        value["second_stage_needed"] - value["second_stage_side"], 0)

    # PHASE MARGIN
    gm1_tt = runs["tt_27"].figures["gm1"]
    value["phase_margins"] = [
        (rz, c1, phase_margin(gm1_tt, stage["gm2"], f, cc, load, c1, rz),
         phase_margin(gm1_tt, stage["gm2"], f, cc / 2, load, c1, rz))
        for rz in stage["nulling_resistor"] for c1 in stage["first_stage_cap"]]

    # CHECKS
    limit = stage["phase_margin_limit"]
    worst = min(row[2] for row in value["phase_margins"])
    best_fault = max(row[3] for row in value["phase_margins"])
    result.margins = [(name, *smallest_margin(runs[name])) for name in RUNS]
    tightest = min(result.margins, key=lambda item: item[2])
    result.checks = [
        Check("Crossover at slow_hot", f"at least {value['crossover_needed'] / 1e6:.1f} MHz",
              f"{value['crossover_slow_hot'] / 1e6:.1f} MHz (run slow_hot)",
              value["crossover_slow_hot"] >= value["crossover_needed"]),
        Check("Second stage keeps up with the first stage's slew",
              f"at least {value['second_stage_needed'] * 1e6:.0f} uA a side",
              f"{value['second_stage_side'] * 1e6:.0f} uA a side",
              value["second_stage_side"] >= value["second_stage_needed"]),
        Check("Phase margin with Cc at tt", f"at least {limit:.0f} degrees",
              f"{worst:.1f} degrees, the least of {len(value['phase_margins'])} rows", worst >= limit),
        Check("Phase margin with Cc halved at tt", f"under {limit:.0f} degrees, so the fault fails",
              f"{best_fault:.1f} degrees, the most of {len(value['phase_margins'])} rows", best_fault < limit),
        Check("First stage in saturation in the noise deck", "every vds - vdsat above 0",
              f"{tightest[2] * 1e3:.0f} mV, {DEVICE_LABELS[tightest[1]]} (run {tightest[0]})", tightest[2] > 0),
    ]

    if headroom_rows is None:
        headroom_rows = headroom_runs(work)
    result.headroom = headroom_table(headroom_rows, stage["swing_gain_db"])
    result.headroom_rows = headroom_rows
    result.checks.append(headroom_check(headroom_rows, stage["swing_gain_db"]))
    return result


# REPORT

def table(headers, rows):
    lines = ["| " + " | ".join(headers) + " |", "|" + "---|" * len(headers)]
    lines += ["| " + " | ".join(str(item) for item in row) + " |" for row in rows]
    return lines


def status(closes):
    return "closes" if closes else "does not close"


def budget_rows(budget, scale, unit, digits=0):
    rows = [(label, f"{value * scale:.{digits}f} {unit}", f"{100 * value / budget.limit:.1f}%")
            for label, value in budget.terms]
    rows.append((f"**Total{' (rss)' if budget.rss else ''}**", f"**{budget.total * scale:.{digits}f} {unit}**",
                 f"**{100 * budget.fraction:.1f}%**"))
    return rows


def run_label(run):
    return f"{run.name} ({run.corner}, {run.temperature:g} C, {run.supply:.2f} V)"


def ngspice_version():
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        raise SizingError("ngspice is not on the PATH")
    text = subprocess.run([ngspice, "-v"], capture_output=True, text=True).stdout
    match = re.search(r"ngspice-(\S+)", text)
    if match is None:
        raise SizingError(f"ngspice -v printed no version: {text!r}")
    return match[1]


def source_commit():
    """The checkout's commit, marked when the tree differs from it."""
    try:
        commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True,
                                check=True).stdout.strip()
        changes = subprocess.run(["git", "status", "--porcelain"], cwd=ROOT, capture_output=True, text=True,
                                 check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError) as error:
        raise SizingError(f"git cannot name the commit of {ROOT}: {error}") from error
    if not commit:
        raise SizingError(f"git printed no commit for {ROOT}")
    return f"{commit} with uncommitted changes" if changes else commit


def render(result, version, commit):
    stage, value, runs = result.stage, result.values, result.runs
    spread = stage["cap_spread"]
    factor = result.factors
    budgets = result.budgets
    lines = [
        f"# MDAC stage sizing (generated by `{COMMAND}`, do not edit)",
        "",
        "The front stage is a differential flip-around MDAC with Cs = Cf = C, sized with the equations of the thesis "
        "Low-Power Low-Voltage Analog-to-Digital Conversion Techniques using Pipelined Architectures (sections 2.3.1, "
        "2.3.2, 4.2, 4.3 and Appendix 2). The equations are in mdac/sizing.py. The op amp noise factor and the "
        f"first-stage gm come from ngspice {version} runs of mdac/sizing/first_stage_noise.sp with the kit's models, "
        "and each such figure names its run (folders under build/sizing). Everything else is computed from the "
        "inputs below.",
        "",
        "## Inputs",
        "",
    ]
    lines += table(("Quantity", "Value"), [
        ("Full scale, resolution, B",
         f"{stage['full_scale']:g} V differential, {stage['bits']} bits, B = {stage['stage_bits']}"),
        ("Vref, clock", f"{stage['vref']:g} V, {stage['clock'] / 1e6:g} MHz"),
        ("Unit capacitor", f"{stage['unit_side'] * 1e6:g} um cap_cmim, {value['unit'] * 1e15:.2f} fF, "
                           f"{stage['units']} units a capacitor"),
        ("Summing-node parasitic Cp", f"{stage['parasitic_ratio']:g} (Cs + Cf)"),
        ("Cc", f"{stage['cc'] * 1e12:g} pF a side"),
        ("Next stage, comparator input, wiring",
         f"{2 * stage['next_stage_unit'] * 1e12:g} pF, {value['comparator'] * 1e12:g} pF a side each "
         f"(from mdac/comparator.py), {stage['wiring'] * 1e12:g} pF"),
        ("Capacitor spread", f"+-{100 * spread:g}% on every capacitor"),
        ("Amplify window, slew and DAC allowance",
         f"{stage['amplify'] * 1e9:g} ns, {stage['slew_allowance'] * 1e9:g} ns"),
        ("Output step at the start of amplify", f"{stage['output_step']:g} V a side"),
        ("Op amp gain over the swing", f"{stage['swing_gain_db']:g} dB"),
        ("gm2, C1, Rz", f"{stage['gm2'] * 1e3:g} mS a side, "
                        f"{' and '.join(f'{item * 1e12:g}' for item in stage['first_stage_cap'])} pF, "
                        f"{' and '.join(f'{item / 1e3:g}' for item in stage['nulling_resistor'])} kohm"),
    ])

    # CAPACITORS AND LOAD
    terms = value["load_terms"]
    lines += [
        "",
        "## Capacitors, feedback factor and load",
        "",
        f"C is {value['c'] * 1e12:.4f} pF and Cp is {value['cp'] * 1e12:.4f} pF. The feedback factor follows EQ 30 and "
        "the load per side follows EQ 31 (section 4.2) with B = 1, plus a wiring allowance that the thesis leaves "
        "out. We use the series term of EQ 31, Cf in series with Cs + Cp. Note that Table 4 of the same section "
        "writes that term with 2^B Ci in the numerator, which would make it Ci for B = 1.",
        "",
        f"The next stage's two comparators are counted at {value['comparator'] * 1e12:g} pF a side each. This is "
        "INPUT_CAP in mdac/comparator.py, the most a comparator may put on each side of the stage input while it "
        "tracks, switches included, and the sign-off row comparator_input_cap holds the extracted cell to it. Like "
        "every other term it is raised by the capacitor spread in the slow_hot column.",
        "",
    ]
    def picofarads(capacitance):
        return f"{capacitance * 1e12:.3f} pF", f"{capacitance * (1 + spread) * 1e12:.3f} pF"

    lines += table(("Quantity", "Nominal", f"Capacitors {100 * spread:g}% high (slow_hot)"), [
        ("Feedback factor f", f"{value['f']:.4f}", f"{value['f']:.4f}"),
        ("Cf in series with Cs + Cp", *picofarads(terms["series"])),
        ("Next stage (2 Ci+1)", *picofarads(terms["next_stage"])),
        (f"Next stage's comparators (2 x {value['comparator'] * 1e12:g} pF)", *picofarads(terms["comparators"])),
        ("Wiring", *picofarads(terms["wiring"])),
        ("**Load CLT**", *(f"**{item}**" for item in picofarads(value["load"]))),
    ])

    # NOISE
    sizing_case = budgets["noise_sizing"]
    slow_case = budgets["noise_slow_hot"]
    lines += [
        "",
        "## Noise",
        "",
        "The sampled term is EQ 54 of Appendix 2 for both halves, 2kT (2C + Cp) / (2C)^2. The op amp term is "
        "n kT / (3 f Cc), which is EQ 58 of Appendix 2 with Cc in place of CLT (a Miller op amp's closed-loop "
        "bandwidth is f gm1 / Cc), doubled for the two halves and scaled by the noise factor n. The limit is LSB/4, "
        f"{value['noise_limit'] * 1e6:.1f} uV rms. The sizing case is {stage['noise_temperature']:g} C with every "
        f"capacitor {100 * spread:g}% low, and it is judged against the limit itself because it is already the worst "
        "crossing.",
        "",
    ]
    lines += table(("Case", "C", "Cc", "n (run)", "Sampled", "Op amp", "Total", "Of limit", "Status"), [
        (label, f"{value['c'] * (1 + scale) * 1e12:.3f} pF", f"{stage['cc'] * (1 + scale) * 1e12:.3f} pF",
         f"{factor[run].total:.2f} ({run})", f"{budget.terms[0][1] * 1e6:.0f} uV", f"{budget.terms[1][1] * 1e6:.0f} uV",
         f"{budget.total * 1e6:.0f} uV", f"{100 * budget.fraction:.1f}%", status(budget.closes))
        for label, scale, run, budget in (
            (f"Sizing case, {stage['noise_temperature']:g} C", -spread, "tt_125", sizing_case),
            (f"slow_hot, {stage['noise_temperature']:g} C", spread, "slow_hot", slow_case))])
    note = (f"The sizing case leaves {value['noise_left'] * 1e6:.0f} uV rms for the second stage, Rz and the "
            f"switches.")
    if sizing_case.fraction > 0.8:
        note += (f" It sits at {100 * sizing_case.fraction:.0f}% of the limit, above the 80% that the first pass "
                 f"asks of the other budgets, while slow_hot is at {100 * slow_case.fraction:.0f}%.")
    lines += ["", note]

    # NOISE FACTOR
    lines += [
        "",
        "## Op amp noise factor",
        "",
        "The deck holds the first stage alone: the PMOS pair in its own well with an ideal tail of twice the pair "
        "current, PMOS "
        "cascodes, NMOS cascodes and NMOS loads at the sizes below. The pair's gates sit at VCMI = "
        f"{deck_parameter('vcmi'):g} V and the first-stage outputs at {deck_parameter('vocm'):g} V. Ideal loops set "
        "the cascode gates and the output common mode from averages of both sides, so they add no differential "
        f"noise. The pair is held at {deck_parameter('pairsd'):g} V drain-source and the loads at "
        f"{deck_parameter('loadds'):g} V, because they set the noise, and the cascodes take what is left.",
        "",
        "We define n as the first stage's differential input-referred white noise PSD divided by 2 x 4kT(2/3)/gm1, "
        "that is, the half circuit's input-referred PSD over that of the single noisy transistor of Appendix 2 "
        "(EQ 55). With n = 1 the op amp term above is exactly EQ 58. The white level is the least PSD between "
        f"{WHITE_BAND[0] / 1e6:g} and {WHITE_BAND[1] / 1e6:g} MHz. Flicker is added as a fraction of the white "
        f"noise, integrated from {FLICKER_BAND[0] / 1e3:g} kHz under the closed loop's single pole, and the budget "
        "uses n with flicker.",
        "",
    ]
    lines += table(("Device", "Finger w / l", "Fingers", "Total w", "Current a side"), [
        (DEVICE_LABELS[name], f"{device['w'] * 1e6:g} um / {device['l'] * 1e6:g} um", device["fingers"],
         f"{device['w'] * device['fingers'] * 1e6:g} um", f"{device['current'] * 1e6:g} uA")
        for name, device in result.devices.items()])
    lines.append("")
    lines += table(("Run", "gm1", "White input noise", "n white", "Flicker", "n", "Smallest vds - vdsat",
                    "PMOS cascode gate"), [
        (run_label(runs[name]), f"{factor[name].gm1 * 1e3:.3f} mS", f"{factor[name].white_density * 1e9:.2f} nV/rtHz",
         f"{factor[name].white:.2f}", f"{100 * factor[name].flicker:.1f}%", f"{factor[name].total:.2f}",
         f"{margin * 1e3:.0f} mV ({DEVICE_LABELS[device]})",
         f"{runs[name].figures['pmos_cascode_gate']:.3f} V")
        for name, device, margin in result.margins])
    below = [name for name in RUNS if runs[name].figures["pmos_cascode_gate"] < 0]
    outside = [(name, device) for name, device, margin in result.margins if margin <= 0]
    if outside:
        def where(names):
            return "every run" if len(names) == len(RUNS) else "runs " + ", ".join(names)

        devices = sorted({DEVICE_LABELS[device] for _, device in outside})
        names = [name for name, _ in outside]
        note = (f"Note that the {' and '.join(devices)} {'is' if len(devices) == 1 else 'are'} out of saturation in "
                f"{where(names)}")
        if below:
            note += (", where the PMOS cascode gate also lands below VSS" if below == names
                     else f", and the PMOS cascode gate lands below VSS in {where(below)}")
        note += (". At these sizes the stack does not fit the supply, so n belongs to a first stage that cannot be "
                 "biased as drawn, and it must be taken again from the op amp's own sizes.")
        lines += ["", note]

    # GAIN, SETTLING AND SLEW
    requirements = value["requirements"]
    lines += [
        "",
        "## Gain, settling and slew",
        "",
        "EQ 38 gives the least op amp gain for a 10-bit first stage, and the thesis asks for two or three times that "
        "to cover process. The residue budget needs more, so it sets the gain over the swing. The linear settling "
        "window is the amplify window less the slew and DAC allowance. EQ 39 asks for 10 ln 2 time constants, but "
        "the residue budget gives settling only a small share, so we settle to the fraction below. Slewing is taken "
        "over the whole output step at the first stage's current per side into Cc, an upper bound because the last "
        "part of the step settles linearly.",
        "",
    ]
    lines += table(("Quantity", "Value"), [
        ("Least gain, EQ 38 (with Cp / without)",
         f"{value['gain_min']:.0f} ({20 * math.log10(value['gain_min']):.1f} dB) / {value['gain_min_ideal']:.0f}"),
        ("Three times EQ 38", f"{20 * math.log10(3 * value['gain_min']):.1f} dB"),
        ("Gain over the swing", f"{stage['swing_gain_db']:g} dB, A f = {value['swing_gain'] * value['f']:.0f}"),
        ("Time constants, EQ 39 for 10 bits", f"{value['constants_eq39']:.2f}"),
        ("Table 5 time constant for half a period", f"{requirements['time_constant'] * 1e9:.2f} ns"),
        ("Settling fraction and time constants", f"{100 * stage['settling_fraction']:g}% of Vref, "
                                                 f"{value['constants']:.2f}"),
        ("Linear settling window", f"{value['linear_time'] * 1e9:.1f} ns"),
        ("Largest closed-loop time constant", f"{value['tau_max'] * 1e9:.3f} ns"),
        ("Crossover f GBW needed at slow_hot", f"{value['crossover_needed'] / 1e6:.1f} MHz "
                                               f"(GBW {value['crossover_needed'] / value['f'] / 1e6:.0f} MHz)"),
        ("gm1 needed at slow_hot (Cc 10% high)", f"{value['gm1_needed'] * 1e3:.3f} mS a side"),
        ("Crossover from the device table", f"{value['crossover_tt'] / 1e6:.1f} MHz (run tt_27), "
                                            f"{value['crossover_slow_hot'] / 1e6:.1f} MHz (run slow_hot)"),
        ("Slew rate and time, nominal Cc",
         f"{value['slew_rate_tt'] / 1e6:.0f} V/us, {value['slew_time_tt'] * 1e9:.2f} ns"),
        ("Slew rate and time at slow_hot", f"{value['slew_rate_slow_hot'] / 1e6:.0f} V/us, "
                                           f"{budgets['slew'].total * 1e9:.2f} ns "
                                           f"({100 * budgets['slew'].fraction:.0f}% of the allowance, "
                                           f"{status(budgets['slew'].closes)})"),
        ("Left for the DAC switches at slow_hot", f"{value['dac_time_left'] * 1e12:.0f} ps"),
        ("Second-stage current for that slew rate", f"{value['second_stage_needed'] * 1e6:.0f} uA a side "
                                                    f"(I1 + CLT SR, slow_hot capacitors)"),
    ])
    rising = value["second_stage_side"] / ((value["load"] + stage["cc"]) * (1 + spread))
    note = ("While the rising side slews, its second-stage NMOS is off, and the PMOS load alone must carry the Cc "
            f"current and charge CLT. With the supply table's {value['second_stage_side'] * 1e6:.0f} uA a side the "
            f"rising output can slew at {rising / 1e6:.0f} V/us at slow_hot")
    if value["second_stage_side"] < value["second_stage_needed"]:
        note += (f", so the second stage and not the first sets the slew time "
                 f"({stage['output_step'] / rising * 1e9:.2f} ns). Raising the second stage to the current above "
                 f"would put the supply at {value['supply_with_slew'] * 1e6:.0f} uA.")
    else:
        note += ", so the first stage sets the slew time."
    lines += ["", note]

    # RESIDUE
    needed, actual = budgets["residue_needed"], budgets["residue_table"]
    lines += [
        "",
        "## Residue error budget",
        "",
        "The budget is held at the output, where 0.5 LSB at the input is "
        f"{value['residue_limit'] * 1e6:.0f} uV, and it must close at 80% of that. Static gain error is "
        "Vref / (A f) at the gain over the swing, linear settling is Vref exp(-2 pi fc t) over the linear window, "
        "and the ratio line is the extracted Cs/Cf error at the largest Vin - D Vref, "
        f"{value['largest_difference']:g} V. "
        "The last three lines are allocations. The first column uses the crossover that the settling fraction asks "
        "for, the second the crossover the device table gives at slow_hot.",
        "",
    ]
    rows = []
    for (label, first), (_, second) in zip(needed.terms, actual.terms):
        rows.append((label, f"{first * 1e6:.0f} uV", f"{second * 1e6:.0f} uV"))
    rows.append(("**Total**", f"**{needed.total * 1e6:.0f} uV ({100 * needed.fraction:.1f}%)**",
                 f"**{actual.total * 1e6:.0f} uV ({100 * actual.fraction:.1f}%)**"))
    rows.append(("Status", status(needed.closes), status(actual.closes)))
    lines += table(("Term", f"At {value['crossover_needed'] / 1e6:.1f} MHz",
                    f"At {value['crossover_slow_hot'] / 1e6:.1f} MHz (run slow_hot)"), rows)
    lines += [
        "",
        f"Random mismatch is outside this budget. The kit's MIM mismatch gives a Cs/Cf ratio sigma of "
        f"{100 * value['ratio_sigma']:.3f}% for {stage['units']} units, against the "
        f"{100 * requirements['capacitor_match']:.3f}% that Table 5 asks of a 10-bit stage without trimming. "
        "The residue_mismatch row measures it.",
    ]

    # SUPPLY
    supply = budgets["supply"]
    lines += ["", "## Supply current", "", f"The stage must draw at most {stage['supply_limit'] * 1e3:g} mA and the "
              "budget must close at 80% of it.", ""]
    lines += table(("Branch", "Current", "Of limit"), budget_rows(supply, 1e6, "uA"))
    lines += ["", f"The budget {status(supply.closes)}."]

    # PHASE MARGIN
    lines += [
        "",
        "## Phase margin",
        "",
        "The loop crossover is f gm1 / Cc with gm1 from run tt_27. The second pole is "
        "gm2 Cc / (C1 Cc + C1 CL + Cc CL) with CL the load CLT above and C1 the first-stage output capacitance. Rz "
        "moves the Miller zero into the left half plane and adds a pole at 1 / (Rz C1). Halving Cc is the planted "
        "compensation fault, which must fail the 60-degree row.",
        "",
    ]
    lines += table(("Rz", "C1", "With Cc", "With Cc halved"), [
        (f"{rz / 1e3:g} kohm", f"{c1 * 1e12:g} pF", f"{with_cc:.1f} degrees", f"{halved:.1f} degrees")
        for rz, c1, with_cc, halved in value["phase_margins"]])

    # CHECKS
    lines += ["", "## Checks", ""]
    lines += table(("Check", "Requirement", "Value", "Status"),
                   [(check.name, check.requirement, check.value, "met" if check.met else "not met")
                    for check in result.checks])

    # HEADROOM
    lines += [
        "",
        "## Headroom and gain",
        "",
        f"The op amp must show at least {stage['swing_gain_db']:g} dB over the swing at ss -40 C, ss 125 C and "
        f"ff 125 C, all at {HEADROOM_SUPPLY:.2f} V, with its input common mode moved by -42, 0 and +42 mV. The rows "
        f"were made by `{COMMAND}` at commit {commit}, from ngspice {version} runs of mdac/sizing/headroom.sp on the "
        "schematic netlist build/spice/mdac_ota.spice. The Run column names each run's folder under build/sizing.",
        "",
        "The same nine cases were also run through the signed-off opamp bench, with its real switched-capacitor "
        "CMFB, by `signoff sim signoff/mdac-crossings.toml opamp --schematic --at cm_shift=-0.042,0,0.042` at "
        "slow_cold, slow_devices_fast_passives and fast_hot_low, and the three CI corners by `signoff sim "
        "signoff/mdac.toml opamp --schematic`. Those figures are in the op amp note. Where the conditions are the "
        "same (ss -40 C against slow_cold, ff 125 C against fast_hot_low, ss 125 C at zero shift against slow_hot) "
        "they agree with the table below within 0.8 dB. The crossing slow_devices_fast_passives takes bcs passives, "
        "which the table's ss 125 C rows do not, and reads up to 3 dB higher.",
        "",
        "The deck holds mdac_ota in the amplify state (PH1 low) with SENSEP and SENSEN joined to the outputs, 10 uA "
        "into IBIAS and VCM at 0.6 V. The resistor and capacitor corners follow the MOS corner (wcs with ss, bcs with "
        "ff). Each input is fed through 1 GH from VCMI plus the shift plus half the opposite output difference, so "
        "the loop sets the outputs at DC and is open at the 10 Hz AC point. The CMFB node is driven through 1 ohm by "
        "the settled equation of the switched-capacitor CMFB, vref + (output common mode - VCM). The signed-off "
        "opamp bench settles the real CMFB in a transient instead.",
        "",
        "The differential output is stepped over 11 levels from -0.5 V to +0.5 V. DC gain is the gain at zero "
        "output and swing gain the least gain over the levels. The margin is the smallest vds - vdss at zero output "
        f"of {', '.join(HEADROOM_DEVICES)}. Note that the PSP vdss is conservative, so a negative margin does not by "
        "itself mean that gain is lost. A row is met when its swing gain reaches the figure, and the margin sign is "
        "given alongside.",
        "",
    ]
    lines += result.headroom
    drawn = [row for row in result.headroom_rows if "supply_ua" in row]
    if drawn:
        low = min(drawn, key=lambda row: row["supply_ua"])
        high = max(drawn, key=lambda row: row["supply_ua"])
        allocated = 2 * result.devices["pair"]["current"] + stage["second_stage"] + stage["boosters"] + \
            stage["cmfb_and_bias"]
        lines += ["", f"The op amp draws {low['supply_ua']:.0f} uA ({low['run']}) to {high['supply_ua']:.0f} uA "
                      f"({high['run']}) from VDD at zero output, including IBIAS. The supply table gives its "
                      f"branches {allocated * 1e6:.0f} uA."]
    unmet = result.unmet
    lines += ["", "## Open points", ""]
    if unmet:
        lines.append("These budgets and checks are not met with the present inputs and device table:")
        lines.append("")
        lines += [f"- {name}" for name in unmet]
    else:
        lines.append("Every budget and check above is met.")
    return "\n".join(lines) + "\n"


def main(argv=None):
    result = size()
    text = render(result, ngspice_version(), source_commit())
    DOC.write_text(text)
    for budget in result.budgets.values():
        print(f"{budget.name}: {100 * budget.fraction:.1f}% of the limit, {status(budget.closes)}")
    for rz, c1, with_cc, halved in result.values["phase_margins"]:
        print(f"Phase margin at Rz {rz / 1e3:g} kohm, C1 {c1 * 1e12:g} pF: {with_cc:.1f} degrees with Cc, "
              f"{halved:.1f} degrees with Cc halved")
    for check in result.checks:
        print(f"{check.name}: {check.value}, {'met' if check.met else 'not met'}")
    print("Headroom and gain:")
    print("\n".join(result.headroom))
    print(f"wrote {DOC.relative_to(ROOT)}")
    if result.unmet:
        print("not met: " + "; ".join(result.unmet), file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
