# mdac_comp

Each of the stage's two comparators sets its threshold with a capacitor ratio and decides with a StrongARM latch whose inputs sit at a level of their own. The upper and lower comparator are the same cell with the two reference pins swapped. The device table is mdac/comparator.py. The xschem schematic and symbol (mdac/xschem/mdac_comp.sch, .sym) are generated from it by mdac/xschem/draw_comp.py, and the layout is composed from loupgen primitives by mdac/layout.py (`loupgen build --from mdac.layout`).

## Operation

While CLK (the stage's PH1E) is high:

- the top plates TP and TN are held at VCML by NMOS switches;
- the bottom plates of CIN follow VINP and VINN through transmission gates;
- the bottom plates of CREF sit on VCM;
- the latch is in reset, with all four latch nodes at VDD and both outputs low.

When CLK falls, a chain of inverters in the cell orders three edges:

1. CLKS falls, and the top plates float. This is the sampling instant.
2. CLKB falls two inverters later. The input switches open, both CIN bottom plates are pulled to VDD by PMOS switches, and the CREF bottom plates move from VCM to VREFA (positive side) and VREFB (negative side).
3. CLKL rises three inverters after CLKB, and the latch decides. OUTP goes high when VINP - VINN is above the threshold, OUTN otherwise.

The outputs hold their levels until CLK rises again, which covers PH2. No path draws static current.

Charge on each floating top plate gives

    VTP - VTN = (CREF (VREFA - VREFB) - CIN (VINP - VINN)) / (CIN + CREF + CPAR)

so the trip point is (CREF / CIN) (VREFA - VREFB) = 0.5 V / 4 = +125 mV with VREFA = VREFP, and -125 mV in the lower comparator. CPAR, the latch input and wiring capacitance of a top plate, scales the step seen by the latch but not the trip point. The step of both CIN bottom plates to VDD is common to the two sides, so it moves the latch's input common mode and leaves the difference alone.

| Port | Function |
|---|---|
| VINP, VINN | stage input, tracked while CLK is high |
| VCM | CREF bottom plates while CLK is high |
| VREFA, VREFB | CREF bottom plates after sampling (upper: VREFP, VREFN; lower: VREFN, VREFP) |
| VCML | top-plate level while CLK is high |
| CLK | PH1E; falling edge samples and starts the decision |
| OUTP, OUTN | decision, both low while CLK is high |
| VDD, VSS | supply |

The inner nets that the testbench probes are CLKL (latch clock), BIP, BIN (CIN bottom plates) and BRP, BRN (CREF bottom plates).

## Bottom plates to VDD

The plan shorted the two CIN bottom plates to each other, which needs a bootstrapped switch because a mid-rail transmission gate is about 20 kohm at slow_cold. We pull both plates to VDD instead, through 16 um PMOS switches with their full gate drive at every corner, so the cell needs no bootstrap circuit. The differential result is the same. The cost is a common-mode step on the top plates of CIN / (CIN + CREF + CPAR) times VDD minus the input common mode, about 0.48 V at tt, which the choice of VCML below allows for.

## VCML and unit size

After the decision edge the top plates sit at about VCML + 0.8 (VDD - VIC) for an input common mode VIC. With VCML = 0.4 V this is 0.88 V at tt, between 0.74 and 0.82 V at 1.08 V and between 0.94 and 1.02 V at 1.32 V, which keeps the NMOS input pair well on at slow corners and every top plate below VDD for a full-scale input. A low VCML also lets the reset be a plain NMOS switch. VCML is a pin of the cell, and the testbench drives it from an ideal 0.4 V source.

The unit is a 6.4 um square cap_cmim of 62.5 fF. CIN is eight units and CREF two on each side, because the capacitor array places every group in common centroid only with an even unit count, and one CREF unit on each of two top plates cannot share the array's centroid. The totals (500 fF and 125 fF a side) are those of the first study, whose four and one units of 125 fF had the same ratio. They keep the divider's gain near 0.8 and the kT/C noise at 81 uV, and the kit's MIM mismatch of 0.16 % a unit moves the threshold by about 0.2 mV. Note that the same 500 fF a side loads whatever drives the comparator inputs. The sizing code still assumes 15 fF a comparator input for the previous stage's load, so the load of a capacitor-ratio comparator in a following stage is not yet in the op amp's budget.

## Layout

The cell is composed by loupgen compose from twelve parts in one row, with a Metal4 channel below them:

| Part | Primitive | Devices |
|---|---|---|
| ptrack, ntrack | block | input transmission gates and CREF reference switches |
| pullp, pulln | switch | CIN bottom plates to VDD |
| caps | caparray | CIN (8 units) and CREF (2 units) a side, common centroid, full dummy ring |
| pair | diffpair | latch input pair, 16 fingers a side, ABBA with dummies |
| nlatch, platch | block | cross-coupled NMOS and PMOS, reset PMOS |
| nlogic, plogic | block | top-plate reset, CREF to VCM, latch tail, output inverters |
| nchain, pchain | block | clock chain |

The channel gives each half of a differential net the same neighbours (VSS on one side and its partner or VSS on the other) and runs every clock between two rails. Every block device, and the pair, has a tied-off dummy at each end of its diffusion. The schematic lists these dummies too, because signoff's LVS keeps a dummy whose source and drain share a net while its gate is on the rail.

Every part has its own guard ring. The cell is 393 um x 103 um (40379 um2). It is clean in the kit's DRC deck and in LVS against the xschem netlist, and `loupgen check` finds the array's and the pair's centroids within 0.00 % of their pitch.

## Testbench

mdac/benches/comparator.sp runs the upper and lower comparator side by side, with 50 ohm a side at the inputs and ideal VREFP (0.85 V), VREFN (0.35 V), VCM (0.6 V) and VCML (0.4 V). CLK falls at 0.2 ns, and PH2 is taken to rise 1.5 ns after its 50 % point, at 1.725 ns. At input common modes of 0.55, 0.60 and 0.65 V the bench:

- finds each trip point by a 12-step bisection over 200 mV around the nominal +-125 mV, reading the outputs' sign 0.57 ns after PH2 rise (or 2 ns after, for a step not yet apart by VDD/1000);
- runs 1 mV either side of each trip point and times the rise of CLKL to valid levels (the expected output above 0.9 VDD, the other below 0.1 VDD);
- reads the bottom-plate residue at the latch edge, referred to the input.

| Figure | Meaning | Row |
|---|---|---|
| threshold_error_mv | largest \|trip - nominal\| of the six trip points | comparator_threshold, at most 30 mV |
| offset_upper_mv, offset_lower_mv | signed trip error at 0.60 V | comparator_offset_upper, comparator_offset_lower, sigma of 40 samples at most 20 mV |
| decision_slack_ns | least time from valid levels to PH2 rise | comparator_decision (our own), at least 0 |
| decision_ns | largest time from the CLKL edge to valid levels | printed only |
| settle_error_mv | largest bottom-plate residue at the latch edge | printed only |

A run whose outputs never reach valid levels takes the end of the run (3.7 ns) as its time, so its slack is -1.975 ns. The bench's own measurements are tested on stand-in comparators in tests/test_comparator_bench.py.

The trip point at tt and 0.60 V is also compared with a hand calculation from the extracted capacitances (`python -m mdac.threshold_check`, run by `make signoff` after the sign-off run). It sums the MIM and wiring capacitance between each top plate and each bottom-plate net in the extracted netlist and solves the charge balance above. It fails beyond 15 mV, which a swapped reference (250 mV) or a ratio off by two (62 mV or more) exceeds.

## Results

All figures below are for the design and testbench of commit d8aeef2, which commit b3d384a keeps unchanged. The CI script on a clean clone of b3d384a gave the same sign-off rows and the same hand check.

### Extracted layout

The sign-off rows were run by the CI script on a clean clone of commit d8aeef2 (`bash .ci/run`, which runs `signoff run signoff/mdac.toml`), with Magic's extracted netlist of mdac_comp (parasitics "c"). The crossings were run once, outside CI, with `signoff sim signoff/mdac-crossings.toml comparator --corner slow_cold --samples 0` and the same for fast_hot_low. Trip points in mV, decision time (worst of both comparators and both sides) and slack to PH2 rise at each common mode:

| Corner | CM | Upper trip | Lower trip | Decision time | Slack |
|---|---|---|---|---|---|
| tt | 0.55 V | 117.11 | -133.47 | 0.86 ns | -0.18 ns |
| tt | 0.60 V | 116.87 | -133.67 | 0.86 ns | -0.19 ns |
| tt | 0.65 V | 116.92 | -133.57 | 0.88 ns | -0.20 ns |
| slow_hot | 0.55 V | 119.90 | -131.66 | 1.62 ns | -1.45 ns |
| slow_hot | 0.60 V | 120.00 | -131.76 | 1.62 ns | -1.46 ns |
| slow_hot | 0.65 V | 119.95 | -131.62 | 1.62 ns | -1.45 ns |
| fast_cold | 0.55 V | 115.84 | -133.57 | 0.54 ns | +0.42 ns |
| fast_cold | 0.60 V | 115.31 | -134.11 | 0.54 ns | +0.42 ns |
| fast_cold | 0.65 V | 115.11 | -134.40 | 0.55 ns | +0.42 ns |
| slow_cold (crossing) | 0.55 V | 115.06 | -135.52 | 1.59 ns | -1.44 ns |
| slow_cold (crossing) | 0.60 V | 115.60 | -134.79 | 1.67 ns | -1.51 ns |
| slow_cold (crossing) | 0.65 V | 116.28 | -134.50 | 1.91 ns | -1.76 ns |
| fast_hot_low (crossing) | 0.55 V | 125.32 | -125.95 | 0.97 ns | -0.28 ns |
| fast_hot_low (crossing) | 0.60 V | 124.34 | -126.83 | 0.97 ns | -0.29 ns |
| fast_hot_low (crossing) | 0.65 V | 123.66 | -127.37 | 0.98 ns | -0.29 ns |

| Corner | threshold_error_mv | decision_slack_ns | settle_error_mv |
|---|---|---|---|
| tt | 8.67 | -0.20 | 2.42 |
| slow_hot | 6.76 | -1.46 | 2.23 |
| fast_cold | 9.89 | +0.42 | 1.76 |
| slow_cold (crossing) | 10.52 | -1.76 | 5.15 |
| fast_hot_low (crossing) | 2.37 | -0.29 | 1.46 |

The 40-sample mismatch run at tt (seeds 1 to 40, in the same CI run) gave an offset sigma of 6.60 mV for the upper comparator and 5.77 mV for the lower, against 20 mV. The hand calculation from the extracted capacitances (`python -m mdac.threshold_check` in the same run) gave 125.44 mV for the upper comparator at 0.60 V, against 116.87 mV simulated (-8.57 mV).

### Schematic

The same bench on the xschem netlist (`signoff sim signoff/mdac.toml comparator --schematic --samples 0 --corner C`, and signoff/mdac-crossings.toml for the crossings), for comparison:

| Corner | CM | Upper trip | Lower trip | Decision time | Slack |
|---|---|---|---|---|---|
| tt | 0.55 V | 133.32 | -133.32 | 0.40 ns | +0.79 ns |
| tt | 0.60 V | 132.25 | -132.25 | 0.40 ns | +0.79 ns |
| tt | 0.65 V | 131.37 | -131.37 | 0.40 ns | +0.79 ns |
| slow_hot | 0.55 V | 139.38 | -139.38 | 0.66 ns | +0.37 ns |
| slow_hot | 0.60 V | 137.52 | -137.52 | 0.66 ns | +0.37 ns |
| slow_hot | 0.65 V | 135.72 | -135.72 | 0.67 ns | +0.36 ns |
| fast_cold | 0.55 V | 127.71 | -127.71 | 0.26 ns | +1.04 ns |
| fast_cold | 0.60 V | 127.22 | -127.22 | 0.26 ns | +1.04 ns |
| fast_cold | 0.65 V | 126.98 | -126.98 | 0.25 ns | +1.04 ns |
| slow_cold | 0.55 V | 133.67 | -133.67 | 0.67 ns | +0.36 ns |
| slow_cold | 0.60 V | 133.37 | -133.37 | 0.67 ns | +0.36 ns |
| slow_cold | 0.65 V | 132.69 | -132.69 | 0.69 ns | +0.34 ns |
| fast_hot_low | 0.55 V | 132.30 | -132.30 | 0.44 ns | +0.75 ns |
| fast_hot_low | 0.60 V | 131.42 | -131.42 | 0.44 ns | +0.75 ns |
| fast_hot_low | 0.65 V | 130.54 | -130.54 | 0.44 ns | +0.75 ns |

### Reading

- The threshold row holds everywhere, on the schematic and on the extracted layout. The largest error is 10.5 mV at slow_cold on the extracted layout. Both comparators sit below their nominal trip point by about the same amount on the extracted layout, so the error is a latch offset from the layout, not a ratio error. On the schematic both trip points lie further from zero than nominal by the same amount, because the latch fires before the bottom plates have settled (settle_error_mv of 14 to 28 mV).
- Three offset sigmas plus the worst threshold error come to about 30 mV, well inside the 125 mV correction range.
- The schematic decides with at least 0.34 ns to spare at every corner and crossing. The extracted layout decides in time only at fast_cold. The composed layout routes every net through the Metal4 channel, and the Metal2 tracks of each block run the length of its row, so the latch nodes and the clock chain each carry 50 to 100 fF of wiring in the extraction. The clock chain is slower by the same cause, and CLKL rises about 0.8 ns after CLK at tt against 0.3 ns on the schematic. The decision-time row stays pending with these figures.

## Open

- The decision-time row (comparator_decision) is missed on the extracted layout at tt and slow_hot and at both crossings, and stays in signoff/pending with the figures above. The schematic meets it everywhere, so the fix is in the layout: the latch and its clock chain need a compact drawing with local wiring (both kinds in one cell, or a compose that wires neighbouring parts without the channel), not more drive.
- The input switches are plain transmission gates, not the bootstrapped switches of the stage, so the aperture match with the stage's sampling network is not known.
- The testbench uses ideal references, VCM and VCML, and drives CLK with 50 ps edges. Kickback onto a shared reference network with both comparators and the MDAC connected has not been simulated, and the stage has no VCML source yet.
- The 500 fF a side that the comparator puts on its input is not yet in the stage sizing (see VCML and unit size).
- The clocks bench pair "bottom plates moved before latch" (DR-21) comes with the clocks bench.

## Earlier studies

The two studies below led to the design above. They are schematic-level runs of netlists in mdac/study/, made by hand and not by CI.

### Device-ratio study

#### Threshold from device ratio

Both candidates set the threshold with a second input pair, whose gates take two references, at a width ratio r against the signal pair. We drive the reference pair from VCM (0.6 V) and VREFP (0.85 V) with r = 1/2, not from VREFN and VREFP with r = 1/4. The two give the same nominal threshold when VCM is midway between the references, (0.85 - 0.6) / 2 = 125 mV, but VREFN (0.35 V) leaves an NMOS reference device near or below its threshold voltage at slow corners, and the first-order ratio law then fails. The lower comparator is the same cell with the two reference inputs swapped.

For a triode input device the conductance is k W (Vgs - Vt), so the two sides balance when

    W1 (VINP - VINN) = W3 (REFB - REFA)

and the threshold is r (REFB - REFA) = 125 mV, with Vt and the input common mode cancelled to first order. For devices in saturation the currents go as (Vgs - Vt)^2, and the threshold becomes r (REFB - REFA) (Vref,cm - V0) / (Vin,cm - V0), where V0 is the source potential plus Vt. The reference pair sits at 0.725 V and the signal pair at 0.6 V, so this ratio is well above 1 and moves with Vt and with the input common mode.

#### Candidates

| Candidate | Structure | Reset |
|---|---|---|
| a | triode input devices from the latch NMOS sources to VSS, cross-coupled inverters, clocked PMOS header | latch nodes pulled to VSS while CLK is high, header off |
| b | input devices from the latch NMOS sources to a clocked NMOS tail, cross-coupled inverters to VDD | latch nodes pulled to VDD while CLK is high, tail off |
| c | two stages: triode input devices under clocked NMOS cascodes discharge two precharged nodes, which hold a latch of cross-coupled inverters low until they fall | first-stage nodes pulled to VDD with the cascodes off, latch held at VSS with its header off |

Neither draws static current in reset or after a decision. Each latch node drives a small inverter, and the outputs are OUT and OUTB.

#### Results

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

#### What follows for the design

- Candidate a meets the threshold row by a wide margin at every corner and crossing, because its input devices stay in triode. Candidate b misses it by far, because its input devices integrate in saturation and the threshold follows the common-mode ratio above.
- The offset of candidate a is set mostly by the latch, whose imbalance reaches the input through the low gain of the triode stage. In one-off transients (not committed), a 10 mV shift on one latch PMOS gate moved the trip point by about 48 mV in the sizing above, and a shorter latch (0.15 um) raised that to more than 250 mV.
- The same sizing decides too slowly. In a one-off transient at tt with 1 mV of overdrive, both latch nodes still sat near 0.51 V 3 ns after the clock edge, against a budget of about 1.2 ns (review case 7.2). Long latch devices lower the mismatch but slow regeneration, so the plain triode-input latch cannot meet offset and decision time together.
- Candidate c keeps the threshold within 15 mV when the cascodes are weak against the input devices (small X and Y voltages keep the inputs in triode), but the same weak cascodes leave too little first-stage gain for the latch that follows. The next step is a first stage with more gain at small X and Y voltages (longer integration on smaller nodes, or a latch that starts only once the first stage has fallen), then offset over 40 samples and decision time at 1 mV of overdrive at every corner.

### First capacitor-ratio study

Following the ratio-threshold results above, we simulated a first comparator that sets the threshold with capacitors and decides with a StrongARM latch (see MDAC front stage and the loupgen library, section Comparators and sub-DAC). This is a schematic-level study with the kit's models and ideal clocks. The netlist, the testbench and the driver are in mdac/study/comparator_cap/ (comparator.spice, bench.sp and run.py), and every run writes its own folder under mdac/study/comparator_cap/runs/, which git ignores.

#### Circuit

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

#### VCML

VCML is a fixed level of 0.8 V, chosen for the latch's speed at slow_cold. Near the trip point the top plates return to VCML, so VCML sets the input pair's gate voltage while the latch decides. Because the bottom-plate common mode and the reference common mode both stay at their tracking values, the top plates move only by the differential signal, about 0.24 V either way at full scale. At 0.8 V the top plates stay below VDD at 1.08 V, so neither reset transmission gate device turns on. We measured the decision time at slow_cold with the latch edge 0.3 ns after CLKB falls:

| VCML | Decision time at slow_cold, 1 mV overdrive | Command |
|---|---|---|
| 0.7 V | 0.77 ns | `run.py --corners slow_cold --vcml 0.7` |
| 0.8 V | 0.74 to 0.75 ns | `run.py --corners slow_cold` |
| 0.9 V | 0.76 to 0.77 ns | `run.py --corners slow_cold --vcml 0.9` |

#### Testbench

bench.sp runs the upper and lower comparator side by side, with 50 ohm per input side and 25 ohm on VREFP, VREFN and VCM. CLKS falls at 2.0 ns, CLKB at 2.1 ns, and CLKL rises at the time given by `--latch`. The trip point is found by bisection over the differential input in 14 steps, from -100 mV to 350 mV for the upper comparator and from -350 mV to 100 mV for the lower, reading the outputs at 5.9 ns. The decision time is then taken at the trip point plus and minus 1 mV of input, from the 50 % point of CLKL until one output is above 0.9 VDD and the other below 0.1 VDD. run.py runs every corner in its own folder with one ngspice thread and seed 1, and the mismatch samples at tt with `mos_tt_mismatch` and `cap_typ_mismatch` and seeds 1 to N.

#### Hand calculation

With the top plates floating after CLKS falls, the differential top-plate voltage is

    VTP - VTN = (CREF (VREFA - VREFB) - CIN (VINP - VINN)) / (CIN + CREF + CPAR)

where CPAR is the latch input and switch capacitance on each top plate. The trip point is CREF (VREFA - VREFB) / CIN = 0.5 V / 4 = +125 mV for the upper comparator and -125 mV for the lower, independent of CPAR. CPAR only sets the gain to the latch, CIN / (CIN + CREF + CPAR). At zero input the hand value of the top-plate step is 125.1 fF x 0.5 V / (625.5 fF + CPAR), which is 100.0 mV without CPAR. Every corner measured 98.35 to 98.39 mV, which gives CPAR of about 10 fF and a gain of 0.79, so 1 mV at the input reaches the latch as 0.79 mV. The simulated trip points agree with the hand value in sign and magnitude to within 4 mV.

#### Results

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

#### Not done

- Layout and parasitic extraction. CPAR and the bottom-plate parasitics come from the schematic only.
- The bootstrapped switches for the input and for the CIN short. Both are plain transmission gates here, so the aperture match with the stage's sampling network is not known.
- The stage's own clock buffers. The clocks are ideal sources with fixed edges.
- The sign-off comparator bench, the fast_hot_low crossing and the cap_wcs and cap_bcs corners.
- Kickback onto a shared reference and input network with both comparators and the MDAC connected.
