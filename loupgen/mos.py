from fractions import Fraction

from . import tech
from .errors import ParameterError
from .rows import Segment


def check_kit(kit):
    if kit != tech.KIT:
        raise ParameterError("kit", f"unknown kit {kit!r}, loupgen draws for {tech.KIT} only")


def check_device(kind, w, l):
    if kind not in tech.MODELS:
        raise ParameterError("kind", f"unknown device kind {kind!r}, expected one of {', '.join(tech.MODELS)}")
    for name, value, least in (("w", w, tech.MIN_W), ("l", l, tech.MIN_L)):
        if not isinstance(value, int):
            raise ParameterError(name, f"{value!r} is not a whole number of nanometres")
        if value < least:
            raise ParameterError(name, f"{value} nm is under the kit's minimum of {least} nm")
        if not tech.on_grid(value):
            raise ParameterError(name, f"{value} nm is off the {tech.GRID} nm grid")
    single = tech.CONT_SIZE + 2 * tech.ACTIV_OVER_CONT
    if w < single:
        raise ParameterError("w", f"{w} nm is under the {single} nm of one contacted finger, which the library draws as its least")
    if w > tech.MAX_FINGER_W:
        raise ParameterError("w", f"{w} nm a finger is over the library's {tech.MAX_FINGER_W} nm; use more fingers")


def interleave(counts):
    """A sequence with each name spread evenly; counts maps a name to how often it stands."""
    total = sum(counts.values())
    placed = {name: 0 for name in counts}
    sequence = []
    for step in range(total):
        name = max(counts, key=lambda n: (Fraction(step + 1) * counts[n] / total - placed[n], -list(counts).index(n)))
        placed[name] += 1
        sequence.append(name)
    return sequence


def symmetric(counts, parameter):
    """A mirror-symmetric sequence, so that every name has its centroid at the middle."""
    odd = [name for name, count in counts.items() if count % 2]
    if len(odd) > 1:
        raise ParameterError(parameter, f"{', '.join(f'{n}={counts[n]}' for n in odd)} cannot all be centred; "
                                        "at most one group may have an odd unit count")
    half = interleave({name: count // 2 for name, count in counts.items() if count // 2})
    middle = odd[:1]
    return half + middle + half[::-1]


def unit_columns(sequence, drains, source):
    """Columns and gates of a row of two-finger units that share their outer (source) columns."""
    columns, devices = [source], []
    for name in sequence:
        columns += [drains[name], source]
        devices += [name, name]
    return columns, devices


def with_dummies(columns, gates, devices, body):
    columns = [columns[0]] + columns + [columns[-1]]
    gates = [body] + gates + [body]
    devices = ["dummy"] + devices + ["dummy"]
    return Segment(columns, gates, devices)

