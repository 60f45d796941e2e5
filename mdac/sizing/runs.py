import math
import os
import re
import shutil
import string
import subprocess
from dataclasses import dataclass
from pathlib import Path

from .devices import (DECK, FIGURES, FIRST_STAGE, FLICKER_BAND, HEADROOM_CASES, HEADROOM_DECK, HEADROOM_DEVICES,
                      HEADROOM_FIGURES, HEADROOM_MODELS, HEADROOM_SUPPLY, NETLIST, NGSPICE_DIR, PDK_ROOT, STAGE,
                      WHITE_BAND, WORK)
from .equations import Check, SizingError, check_devices, crossover, positive, require_keys, thermal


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


def render_deck(devices, corner, temperature_c, supply):
    check_devices(devices)
    if corner not in kit_corners():
        raise SizingError(f"corner {corner!r} is not a section of the kit's cornerMOSlv.lib")
    values = {
        "corner": corner,
        "temperature": f"{float(temperature_c):g}",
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


def run_first_stage(name, devices, corner, temperature_c, supply, folder):
    if shutil.which("ngspice") is None:
        raise SizingError("ngspice is not on the PATH")
    deck = render_deck(devices, corner, temperature_c, supply)
    output = run_ngspice("first_stage_noise.sp", deck, folder)
    figures = parse_figures(output, FIGURES)
    frequency, density = parse_spectrum(Path(folder) / "inoise.txt")
    return FirstStageRun(name, corner, float(temperature_c), float(supply), figures, frequency, density)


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

def headroom_run_name(process, temperature_c, shift):
    return f"headroom_{process}_{temperature_c}C_cm{shift:+d}mV"


def render_opamp_deck(deck, setting, netlist=NETLIST, **fields):
    """A template deck of the op amp netlist filled for one setting (MOS, resistor and capacitor sections of the
    kit's corner libraries, temperature in C, supply) and the deck's own fields."""
    netlist = Path(netlist)
    if not netlist.is_file():
        raise SizingError(f"{netlist} is missing, run `make netlists` to write the op amp netlist")
    mos, resistor, capacitor, temperature_c, supply = setting
    if mos not in kit_corners():
        raise SizingError(f"corner {mos!r} is not a section of the kit's cornerMOSlv.lib")
    values = {"netlist": str(netlist), "mos": mos, "res": resistor, "cap": capacitor,
              "temperature": f"{temperature_c:g}", "supply": f"{supply:g}", **fields}
    try:
        return string.Template(Path(deck).read_text()).substitute(values)
    except (KeyError, ValueError) as error:
        raise SizingError(f"{deck} has a field that the sizing does not fill: {error}") from error


def render_headroom_deck(process, temperature_c, shift, netlist=NETLIST):
    if (process, temperature_c, shift) not in HEADROOM_CASES:
        raise SizingError(f"{(process, temperature_c, shift)!r} is not one of the nine headroom cases")
    setting = (*HEADROOM_MODELS[(process, temperature_c)], temperature_c, HEADROOM_SUPPLY)
    return render_opamp_deck(HEADROOM_DECK, setting, netlist, shift=f"{shift / 1000:g}")


def headroom_row(process, temperature_c, shift, figures, run):
    margins = {name: figures[f"margin_{name.lower()}_mv"] for name in HEADROOM_DEVICES}
    device = min(margins, key=margins.get)
    return {"process": process, "temperature": temperature_c, "shift_mv": shift,
            "dc_gain_db": figures["dc_gain_db"], "swing_gain_db": figures["swing_gain_db"],
            "margin_mv": margins[device], "device": device, "run": run, "supply_ua": figures["supply_ua"]}


def run_headroom(process, temperature_c, shift, folder, netlist=NETLIST):
    deck = render_headroom_deck(process, temperature_c, shift, netlist)
    output = run_ngspice("headroom.sp", deck, folder)
    return headroom_row(process, temperature_c, shift, parse_figures(output, HEADROOM_FIGURES), Path(folder).name)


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

