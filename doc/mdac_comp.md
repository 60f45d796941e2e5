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

## Capacitor-ratio comparator

Following the ratio-threshold results above, we simulated a first comparator that sets the threshold with capacitors and decides with a StrongARM latch (see MDAC front stage and the loupgen library, section Comparators and sub-DAC). This is a schematic-level study with the kit's models and ideal clocks. The netlist, the testbench and the driver are in mdac/study/comparator_cap/ (comparator.spice, bench.sp and run.py), and every run writes its own folder under mdac/study/comparator_cap/runs/, which git ignores.

### Circuit

Each side has CIN (four cap_cmim units) and CREF (one unit), both with their top plates on one latch input. While CLKS is high the top plates are held at VCML through transmission gates (2 um NMOS, 4 um PMOS). While CLKB is high the CIN bottom plates follow the input and the CREF bottom plates sit on VCM. When CLKB falls, the two CIN bottom plates are shorted to each other, and the CREF bottom plates move to VREFA on the positive side and VREFB on the negative side. CLKL then fires a StrongARM latch: NMOS input pair (4 um / 0.4 um) on the top plates with a clocked NMOS tail, cross-coupled NMOS and PMOS (2 um / 0.2 um), and four reset PMOS on the latch and integration nodes. An inverter on each latch node drives OUTP and OUTN, which are both low in reset. No path draws static current.

| Port | Function |
|---|---|
| VINP, VINN | stage input |
| VCM | CREF bottom plates while CLKB is high |
| VREFA, VREFB | CREF bottom plates after CLKB falls, positive and negative side |
| VCML | top-plate level while CLKS is high |
| CLKS | top plates held at VCML while high, falling edge is the sampling instant |
| CLKB | bottom plates track while high, shorted and switched to the references while low |
| CLKL | latch resets while low and decides on the rising edge |
| OUTP, OUTN | OUTP high when VINP - VINN is above the threshold |

The upper comparator takes VREFA = VREFP and VREFB = VREFN, the lower one the references swapped. Every switch is a kit transmission gate. The CIN short in particular is a plain transmission gate (80 um NMOS, 160 um PMOS), not the bootstrapped switch the stage needs, and the input switches are plain transmission gates as well. The complement of CLKB is made by one inverter in the cell (24 um / 48 um) that drives the short directly.

The unit is a 9.08 um square, which gives 123.7 fF of area and 1.5 fF of fringe capacitance in the kit's cap_cmim model, 125.1 fF in all. Four units of CIN per side keep the top-plate parasitic small against the array, and five equal units can be placed in a common-centroid group.

### VCML

VCML is a fixed level of 0.8 V, chosen for the latch's speed at slow_cold. Near the trip point the top plates return to VCML, so VCML sets the input pair's gate voltage while the latch decides. Because the bottom-plate common mode and the reference common mode both stay at their tracking values, the top plates move only by the differential signal, about 0.24 V either way at full scale. At 0.8 V the top plates stay below VDD at 1.08 V, so neither reset transmission gate device turns on. We measured the decision time at slow_cold with the latch edge 0.3 ns after CLKB falls:

| VCML | Decision time at slow_cold, 1 mV overdrive | Command |
|---|---|---|
| 0.7 V | 0.77 ns | `run.py --corners slow_cold --vcml 0.7` |
| 0.8 V | 0.74 to 0.75 ns | `run.py --corners slow_cold` |
| 0.9 V | 0.76 to 0.77 ns | `run.py --corners slow_cold --vcml 0.9` |

### Testbench

bench.sp runs the upper and lower comparator side by side, with 50 ohm per input side and 25 ohm on VREFP, VREFN and VCM. CLKS falls at 2.0 ns, CLKB at 2.1 ns, and CLKL rises at the time given by `--latch`. The trip point is found by bisection over the differential input in 14 steps, from -100 mV to 350 mV for the upper comparator and from -350 mV to 100 mV for the lower, reading the outputs at 5.9 ns. The decision time is then taken at the trip point plus and minus 1 mV of input, from the 50 % point of CLKL until one output is above 0.9 VDD and the other below 0.1 VDD. run.py runs every corner in its own folder with one ngspice thread and seed 1, and the mismatch samples at tt with `mos_tt_mismatch` and `cap_typ_mismatch` and seeds 1 to N.

### Hand calculation

With the top plates floating after CLKS falls, the differential top-plate voltage is

    VTP - VTN = (CREF (VREFA - VREFB) - CIN (VINP - VINN)) / (CIN + CREF + CPAR)

where CPAR is the latch input and switch capacitance on each top plate. The trip point is CREF (VREFA - VREFB) / CIN = 0.5 V / 4 = +125 mV for the upper comparator and -125 mV for the lower, independent of CPAR. CPAR only sets the gain to the latch, CIN / (CIN + CREF + CPAR). At zero input the hand value of the top-plate step is 125.1 fF x 0.5 V / (625.5 fF + CPAR), which is 100.0 mV without CPAR. Every corner measured 98.35 to 98.39 mV, which gives CPAR of about 10 fF and a gain of 0.79, so 1 mV at the input reaches the latch as 0.79 mV. The simulated trip points agree with the hand value in sign and magnitude to within 4 mV.

### Results

The latch edge was first placed 0.3 ns after CLKB falls. At slow_cold the 80 um short had not settled by then and the error grew with the input common mode, to 17.3 mV (upper) and 17.5 mV (lower) at 0.65 V (`run.py --corners slow_cold`). We therefore moved the latch edge to 0.5 ns after CLKB falls. Trip points with the latch at 2.6 ns, from `run.py --latch 2.6 --samples 40`, in mV:

| Corner | CM | Upper trip | Error | Lower trip | Error | Decision time |
|---|---|---|---|---|---|---|
| tt | 0.55 V | 124.52 | 0.48 | -124.55 | 0.45 | 0.45 ns |
| tt | 0.60 V | 124.49 | 0.51 | -124.52 | 0.48 | 0.45 ns |
| tt | 0.65 V | 124.49 | 0.51 | -124.52 | 0.48 | 0.45 ns |
| slow_hot | 0.55 V | 125.01 | 0.01 | -125.07 | 0.07 | 0.73 ns |
| slow_hot | 0.60 V | 125.01 | 0.01 | -125.10 | 0.10 | 0.73 ns |
| slow_hot | 0.65 V | 124.99 | 0.01 | -125.10 | 0.10 | 0.73 ns |
| fast_cold | 0.55 V | 124.41 | 0.59 | -124.44 | 0.56 | 0.29 ns |
| fast_cold | 0.60 V | 124.44 | 0.56 | -124.44 | 0.56 | 0.29 ns |
| fast_cold | 0.65 V | 124.44 | 0.56 | -124.46 | 0.54 | 0.29 ns |
| slow_cold | 0.55 V | 125.23 | 0.23 | -125.34 | 0.34 | 0.74 ns |
| slow_cold | 0.60 V | 125.59 | 0.59 | -125.86 | 0.86 | 0.74 ns |
| slow_cold | 0.65 V | 128.45 | 3.45 | -128.69 | 3.69 | 0.75 ns |

The decision time is the worst of the four cases (both comparators, both sides of the trip point), and every case decided in the right direction. The largest threshold error is 3.7 mV at slow_cold and 0.65 V, which we attribute to the remaining settling of the short, because a short of twice the width removes most of it (below).

Note that the latch edge 0.6 ns after the sampling instant and a decision time of 0.75 ns leave about 0.15 ns before PH2 rises at slow_cold, so the edge chain must not add delay. A short of twice the width (`--set ws=160u`) settled within the original 0.3 ns at slow_cold, with errors of 0.07 to 1.52 mV and decision times of 0.74 ns (`run.py --corners slow_cold --set ws=160u`). It has not been run at the other corners or with mismatch.

The mismatch run of the same command (`run.py --latch 2.6 --samples 40`, seeds 1 to 40, mos_tt_mismatch and cap_typ_mismatch, tt, 0.60 V) gave:

| Comparator | Samples | Mean trip | Sigma | Range |
|---|---|---|---|---|
| upper | 40 | 124.75 mV | 8.71 mV | 108.18 to 147.40 mV |
| lower | 40 | -124.54 mV | 8.46 mV | -148.11 to -108.42 mV |

Both sigmas are within the 12 mV target and the 20 mV limit. Three sigma plus the worst threshold error (3.7 mV) is about 30 mV, well inside the 125 mV correction range.

### Not done

- Layout and parasitic extraction. CPAR and the bottom-plate parasitics come from the schematic only.
- The bootstrapped switches for the input and for the CIN short. Both are plain transmission gates here, so the aperture match with the stage's sampling network is not known.
- The stage's own clock buffers. The clocks are ideal sources with fixed edges.
- The sign-off comparator bench, the fast_hot_low crossing and the cap_wcs and cap_bcs corners.
- Kickback onto a shared reference and input network with both comparators and the MDAC connected.
