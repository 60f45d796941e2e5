# mdac_comp design study

The stage's comparator is not built yet. These notes keep what the first schematic-level study showed, so that the choice of topology starts from measured behaviour. Nothing here is a layout, a sign-off figure or a committed bench.

## Threshold from device ratio

Both candidates set the threshold with a second input pair, whose gates take two references, at a width ratio r against the signal pair. We drive the reference pair from VCM (0.6 V) and VREFP (0.85 V) with r = 1/2, not from VREFN and VREFP with r = 1/4. The two give the same nominal threshold when VCM is midway between the references, (0.85 - 0.6) / 2 = 125 mV, but VREFN (0.35 V) leaves an NMOS reference device near or below its threshold voltage at slow corners, and the first-order ratio law then fails. The lower comparator is the same cell with the two reference inputs swapped.

For a triode input device the conductance is k W (Vgs - Vt), so the two sides balance when

    W1 (VINP - VINN) = W3 (REFB - REFA)

and the threshold is r (REFB - REFA) = 125 mV, with Vt and the input common mode cancelled to first order. For devices in saturation the currents go as (Vgs - Vt)^2, and the threshold becomes r (REFB - REFA) (Vref,cm - V0) / (Vin,cm - V0), where V0 is the source potential plus Vt. The reference pair sits at 0.725 V and the signal pair at 0.6 V, so this ratio is well above 1 and moves with Vt and with the input common mode.

## Candidates

| Candidate | Structure | Reset |
|---|---|---|
| a | triode input devices from the latch NMOS sources to VSS, cross-coupled inverters, clocked PMOS header | latch nodes pulled to VSS while CLK is high, header off |
| b | input devices from the latch NMOS sources to a clocked NMOS tail, cross-coupled inverters to VDD | latch nodes pulled to VDD while CLK is high, tail off |
| c | two stages: triode input devices under clocked NMOS cascodes discharge two precharged nodes, which hold a latch of cross-coupled inverters low until they fall | first-stage nodes pulled to VDD with the cascodes off, latch held at VSS with its header off |

Neither draws static current in reset or after a decision. Each latch node drives a small inverter, and the outputs are OUT and OUTB.

## Results

The runs use mdac/study/comparator/explore.py, which bisects the trip point of both comparators in 14 steps over a 750 mV range in one ngspice deck (bisect.sp), on the hand netlists candidate_a.spice, candidate_b.spice and candidate_c.spice with the kit's models. Values are the upper comparator's trip error in mV. The lower comparator's error without mismatch is the same with opposite sign, by symmetry of the cell.

Candidate a, input devices 0.5 um / 2 um (4 and 2 fingers), latch NMOS and PMOS 4 um / 1 um (4 fingers), from `explore.py a --set wi=0.5u li=2u wl=4u ll=1u wp=4u lp=1u --samples 40`:

| Corner | 0.55 V | 0.60 V | 0.65 V |
|---|---|---|---|
| tt | -0.9 | -4.1 | -4.0 |
| slow_hot | -1.3 | -2.4 | -2.3 |
| fast_cold | 6.5 | -4.0 | -5.6 |
| slow_cold | 3.5 | -1.8 | -3.4 |
| fast_hot_low | -6.2 | -5.7 | -4.1 |

Its offset over 40 mismatch samples at tt was 16.7 mV sigma for the upper and 10.7 mV for the lower comparator (mean -4.2 and -1.3 mV).

Candidate b, input devices 0.3 um / 1 um, latch 4 um / 0.5 um, from `explore.py b`:

| Corner | 0.55 V | 0.60 V | 0.65 V |
|---|---|---|---|
| tt | 69.6 | 43.6 | 26.0 |
| slow_hot | 61.8 | 38.8 | 22.2 |
| fast_cold | 70.2 | 43.2 | 25.5 |
| slow_cold | 109.3 | 62.5 | 33.6 |
| fast_hot_low | 44.7 | 32.1 | 21.8 |

Candidate c, input devices 2 um / 0.5 um, cascodes 0.3 um / 0.5 um, latch 2 um / 0.13 um, from `explore.py c --set wc=0.3u lc=0.5u wi=2u li=0.5u --samples 40`:

| Corner | 0.55 V | 0.60 V | 0.65 V |
|---|---|---|---|
| tt | -9.7 | -8.3 | -5.9 |
| slow_hot | -5.0 | -4.4 | -3.3 |
| fast_cold | -15.2 | -12.7 | -8.9 |
| slow_cold | 3.2 | -0.8 | -2.5 |
| fast_hot_low | -12.0 | -9.2 | -6.0 |

Its mismatch run gave 355 mV sigma for the upper and 341 mV for the lower comparator. In the first five samples at least one comparator ended at an end of the bisection range, so its decision did not follow the input at all. The cascodes are weak, to keep the inputs in triode, so the first stage builds only a small difference between its nodes, and the latch's own mismatch (its PMOS pair pulls up against the holding devices from the clock edge on) decides instead.

## What follows for the design

- Candidate a meets the threshold row by a wide margin at every corner and crossing, because its input devices stay in triode. Candidate b misses it by far, because its input devices integrate in saturation and the threshold follows the common-mode ratio above.
- The offset of candidate a is set mostly by the latch, whose imbalance reaches the input through the low gain of the triode stage. In one-off transients (not committed), a 10 mV shift on one latch PMOS gate moved the trip point by about 48 mV in the sizing above, and a shorter latch (0.15 um) raised that to more than 250 mV.
- The same sizing decides too slowly. In a one-off transient at tt with 1 mV of overdrive, both latch nodes still sat near 0.51 V 3 ns after the clock edge, against a budget of about 1.2 ns (review case 7.2). Long latch devices lower the mismatch but slow regeneration, so the plain triode-input latch cannot meet offset and decision time together.
- Candidate c keeps the threshold within 15 mV when the cascodes are weak against the input devices (small X and Y voltages keep the inputs in triode), but the same weak cascodes leave too little first-stage gain for the latch that follows. The next step is a first stage with more gain at small X and Y voltages (longer integration on smaller nodes, or a latch that starts only once the first stage has fallen), then offset over 40 samples and decision time at 1 mV of overdrive at every corner.
