import math

from .devices import STAGE
from .equations import SizingError, positive

INPUT_FREQUENCY = 10e6  # Hz, Nyquist at 20 MS/s
COMPARATOR_ERROR = 30e-3  # V, the comparator's systematic threshold error at its row's limit


def check_error(correction, offsets):
    positive("correction range", correction)
    positive("sum of offsets", offsets)
    if offsets >= correction:
        raise SizingError(f"the offsets ({offsets * 1e3:g} mV) fill the {correction * 1e3:g} mV correction range, "
                          "so no sampling skew is left")


def input_bandwidth(correction, offsets, amplitude, skew):
    """EQ 45 of Low-Power Low-Voltage Analog-to-Digital Conversion Techniques using Pipelined Architectures
    (section 5.2), the input frequency whose slope uses up what the offsets leave of the correction range.
    """
    check_error(correction, offsets)
    return (correction - offsets) / (positive("amplitude", amplitude) * 2 * math.pi * positive("skew", skew))


def skew_limit(correction, offsets, amplitude, frequency):
    """EQ 45 (section 5.2) solved for the skew between the comparators' and the stage's sampling instants.

    correction is the one-sided correction range, offsets the sum of the comparator and op amp offsets and
    amplitude the input's peak, all differential and in V.
    """
    check_error(correction, offsets)
    return (correction - offsets) / (positive("amplitude", amplitude) * 2 * math.pi
                                     * positive("input frequency", frequency))


def stage_skew_limit(stage=STAGE, comparator_error=COMPARATOR_ERROR, frequency=INPUT_FREQUENCY):
    """The limit for a full-scale input, with a correction range of Vref/4 and the op amp offset in the sum."""
    return skew_limit(stage["vref"] / 4, comparator_error + stage["opamp_offset"], stage["full_scale"] / 2,
                      frequency)


# NOTE

def note_lines(stage=STAGE, frequency=INPUT_FREQUENCY):
    rows = [("Systematic threshold error at its row's limit", COMPARATOR_ERROR),
            ("Design systematic error and three sigma, 20 + 3 x 12 mV", 56e-3),
            ("Systematic error and three sigma at the rows' limits, 30 + 60 mV", 90e-3)]
    lines = [
        "## Sampling skew",
        "",
        "The comparators and the stage sample the input at instants that are apart by a skew dt. The input moves "
        "during dt, and the comparators must still decide within the correction range. EQ 45 of the thesis "
        "(section 5.2) gives the input bandwidth (V_correction - sum V_offset) / (A 2 pi dt), so the skew must "
        "stay below (V_correction - sum V_offset) / (A 2 pi f_input). We take a full-scale input at "
        f"{frequency / 1e6:g} MHz, A = {stage['full_scale'] / 2:g} V peak differential "
        f"({stage['full_scale'] / 4:g} V a side), and the correction range Vref/4 = {stage['vref'] / 4 * 1e3:g} mV. "
        f"The sum of offsets is the comparator error below plus the op amp's {stage['opamp_offset'] * 1e6:g} uV.",
        "",
        "| Comparator error | Value | Largest skew |",
        "|---|---|---|",
    ]
    lines += [f"| {label} | {error * 1e3:g} mV | {stage_skew_limit(stage, error, frequency) * 1e9:.2f} ns |"
              for label, error in rows]
    lines += [
        "",
        "The first row is the figure of DR-29, about 3 ns. The whole comparator error of the error budget leaves "
        "less, as the other rows show. Note that the thesis's own example "
        "(A = 1 V, +-250 mV, 50 mV of offsets, 3 ns) gives "
        f"{input_bandwidth(0.25, 0.05, 1.0, 3e-9) / 1e6:.1f} MHz by EQ 45, not the 16 MHz printed beside it.",
    ]
    return lines
