# mdac_comp

Each of the stage's two comparators sets its threshold with a capacitor ratio and decides with a StrongARM latch whose inputs are reset to VCM. The upper and lower comparator are the same cell with the two reference pins swapped. The device table is mdac/comparator.py. The xschem schematic and symbol (mdac/xschem/mdac_comp.sch, .sym) are generated from it by mdac/xschem/draw_comp.py, and the layout is composed from loupgen primitives by mdac/layout.py (`loupgen build --from mdac.layout`).

## Operation

While CLK (the stage's PH1E) is high:

- the top plates TP and TN are held at VCML by transmission gates;
- the bottom plates of CIN follow VINP and VINN through transmission gates;
- the bottom plates of CREF sit on VCM;
- the latch is in reset, with all four latch nodes at VDD and both outputs low.

When CLK falls, a chain of inverters in the cell orders three edges:

1. CLKS falls (and CLKSB rises), and the top plates float. This is the sampling instant.
2. CK3 rises and CLKB falls one and two inverters later. The input switches open, both CIN bottom plates are pulled to VDD by PMOS switches, and the CREF bottom plates move from VCM to VREFA (positive side) and VREFB (negative side).
3. CLKL rises three inverters after CLKB, and the latch decides. OUTP goes high when VINP - VINN is above the threshold, OUTN otherwise.

The outputs hold their levels until CLK rises again, which covers PH2. No path draws static current.

Charge on each floating top plate gives

    VTP - VTN = (CREF (VREFA - VREFB) - CIN (VINP - VINN)) / (CIN + CREF + CPAR)

so the trip point is (CREF / CIN) (VREFA - VREFB) = 0.5 V / 4 = +125 mV with VREFA = VREFP, and -125 mV in the lower comparator. CPAR, the latch input and wiring capacitance of a top plate, scales the step seen by the latch but not the trip point as long as it is the same on both sides. The step of both CIN bottom plates to VDD is common to the two sides, so it moves the latch's input common mode and leaves the difference alone. A difference between the two top plates' total capacitance turns part of that common step into a difference, which is why the layout gives both top plates the same wiring (see Layout).

| Port | Function |
|---|---|
| VINP, VINN | stage input, tracked while CLK is high |
| VCM | CREF bottom plates while CLK is high |
| VREFA, VREFB | CREF bottom plates after sampling (upper: VREFP, VREFN; lower: VREFN, VREFP) |
| VCML | top-plate level while CLK is high; the stage ties it to VCM |
| CLK | PH1E; falling edge samples and starts the decision |
| OUTP, OUTN | decision, both low while CLK is high |
| VDD, VSS | supply |

The inner nets that the testbench probes are CLKL (latch clock), BIP, BIN (CIN bottom plates) and BRP, BRN (CREF bottom plates).

## Sizes

The comparator loads whatever drives the stage, which in a pipeline is the previous stage's op amp while it amplifies (DR-24), so its capacitors are small. The unit is a 2.53 um square cap_cmim of 10.0 fF (1.5 fF/um2 x 6.40 um2 + 0.04 fF/um x 10.12 um). CIN is eight units (80 fF) and CREF two (20 fF) on each side, the smallest split in which every group has an even count. We took 10 fF rather than the 12.5 fF first planned because the switches and the wiring of the bottom plates turned out larger than the 20 fF the budget left beside CIN (see Input capacitance).

| Device | Size | Function |
|---|---|---|
| CIN, CREF | 8 and 2 units of 10.0 fF a side | threshold ratio 1/4 |
| input pair M1, M2 | NMOS 4 x 4 um / 0.2 um a side | latch input, common centroid |
| M3, M4 | NMOS 2 x 4 um / 0.2 um | cross-coupled |
| M5, M6 | PMOS 4 x 2 um / 0.2 um | cross-coupled |
| MR1 to MR4 | PMOS 2 um / 0.2 um | latch and pair-drain reset |
| MTAIL | NMOS 12 x 2 um / 0.13 um | latch tail |
| top-plate reset | NMOS 2 um and PMOS 2 um / 0.13 um a side | transmission gate to VCML |
| output inverters | PMOS 4 um, NMOS 2 um / 0.13 um | OUTP, OUTN |
| input switches | NMOS 4 x 1 um, PMOS 4 x 2 um / 0.13 um a side | CIN bottom plates to the input |
| pull-ups | PMOS 6 x 2 um / 0.13 um a side | CIN bottom plates to VDD |
| reference switches | NMOS 12 x 1 um, PMOS 4 x 2 um a side | CREF bottom plates to VREFA or VREFB |

With CIN and CREF at 100 fF a top plate carries about 100 fF of wiring and the latch pair's gate, so the divider passes about 0.43 of the input to the latch. The latch's own offset is referred to the input by the inverse of that. The common step of the CIN bottom plates to VDD lifts the latch inputs by about 0.25 V at tt. With the top plates reset to VCM (0.6 V) the latch then starts from about 0.85 V, close to the level the first design reached with VCML = 0.4 V and 500 fF. A plain NMOS reset to 0.6 V would be nearly off at slow_cold, so the reset is a transmission gate, and the cell needs no VCML source of its own (DR-28).

## Bottom plates to VDD

The plan shorted the two CIN bottom plates to each other, which needs a bootstrapped switch because a mid-rail transmission gate is about 20 kohm at slow_cold (DR-20). We pull both plates to VDD instead, through PMOS switches with their full gate drive at every corner. The differential result is the same, and the latch fires three inverters after the pull-ups turn on.

Two weaknesses remain. The input switches are plain transmission gates of 4 um and 8 um, which track with a time constant of about 2 ns at slow_cold (a 4 um / 8 um gate is about 19 kohm there, Tool notes) against well under 0.1 ns at tt, so the aperture match with the stage's bootstrapped sampling switches is not known. At slow_cold the NMOS reference switch that takes BRN to 0.35 V has little gate drive, and the plate has moved only about 0.2 of its step when the latch fires (settle_error_mv of 43 mV). The threshold still holds there (see Results), because the error is mostly common to both comparators' trip points.

## Layout

The cell is composed by loupgen compose from seven parts in one row, with a Metal4 channel below them. The floorplan is mirror-symmetric about the two arrays, so that no bottom plate crosses the cell:

| Part | Primitive | Contents |
|---|---|---|
| ntrackp, ptrackp, pullp | block, block, switch | positive side: input, CREF-to-VCM and reference switches, pull-up |
| capsp, capsn | caparray | one array a side from one cell: CIN 8 and CREF 2 units in two mirrored columns, full dummy ring, short bottom-plate lines |
| pulln, ptrackn, ntrackn | switch, block, block | negative side, the same cells as the positive side |
| core | stack | latch, its reset and the output inverters |
| chain | stack | clock chain |

The latch nets (XP, XN, LP, LN, TAIL) stay inside the core and the chain's inner nets (D1, D2) inside the chain. Only the top plates, the outputs, VCML, CLKS, CLKSB and CLKL leave the core, and only the clocks leave the chain. The core stacks seven rows, from the bottom: the NMOS tail with the NMOS top-plate resets, the PMOS top-plate resets, the input pair (a diffpair in common centroid with its dummies and guard ring), the cross-coupled NMOS, the cross-coupled PMOS with the resets, and the PMOS and NMOS output inverters. The latch rows drop their dummies to keep their nodes short.

Both halves of every differential net carry the same wiring:

- each side's arrays and switches are the same cells, placed mirrored about the arrays;
- the latch rows place their devices mirror-symmetrically and give their tracks an order in which each half has mirrored neighbours (LP and LN with a VSS or VDD shield between them), with every track the length of the row;
- the core's spines stand XP, LP, shield, LN, XN and the top plates each between VSS shields;
- the two top plates' channel tracks are matched to one span and stand between VSS shield tracks;
- the clock chain groups the nets that switch the same way, with a rail between the groups, so that no inverter's output track runs beside its input.

Every part has its own guard ring. The cell is 21076 um2. It is clean in the kit's DRC deck and in LVS against the xschem netlist, and `loupgen check` finds the arrays' and the pair's centroids within 0.00 % of their pitch.

## Testbench

mdac/benches/comparator.sp runs the upper and lower comparator side by side, with 50 ohm a side at the inputs, ideal VREFP (0.85 V), VREFN (0.35 V) and VCM (0.6 V), and VCML tied to VCM. CLK falls at 0.2 ns, and PH2 is taken to rise 1.5 ns after its 50 % point, at 1.725 ns.

At each corner the bench:

- measures the input capacitance of each of the four input pins with CLK high (an AC drive of 10 MHz at the pin, C = Im(I/V) / (2 pi f) from the pin's own voltage and current) and fails when a pin reads under 1 fF or under half of the largest, which an open or non-tracking input does;
- at input common modes of 0.55, 0.60 and 0.65 V, finds each trip point by a 9-step bisection over +-80 mV around the nominal +-125 mV (0.3125 mV final step), reading the outputs' sign 0.57 ns after PH2 rise, or 2 ns after it for a step whose outputs are still within VDD/1000, and fails when a trip point lands within a final step of the window's edge;
- runs 1 mV either side of each trip point and times the rise of CLKL to valid levels (the expected output above 0.9 VDD, the other below 0.1 VDD);
- reads the bottom-plate residue at the latch edge, referred to the input.

In a mismatch sample only the offsets at 0.60 V are used, so the bench runs only that bisection there. It tells a sample from a corner run by four equal bench NMOS devices at one bias, whose currents are equal under the nominal models and spread by 20 % or more under the mismatch models. This brought the bench's 43 runs from about 87 to about 23 CPU-minutes.

| Figure | Meaning | Row |
|---|---|---|
| threshold_error_mv | largest \|trip - nominal\| of the six trip points | comparator_threshold, at most 30 mV |
| offset_upper_mv, offset_lower_mv | signed trip error at 0.60 V | comparator_offset_upper, comparator_offset_lower, sigma of 40 samples at most 20 mV |
| decision_slack_ns | least time from valid levels to PH2 rise | comparator_decision (our own), at least 0 |
| input_cap_pf | largest input capacitance of the four pins | comparator_input_cap (our own), at most 0.12 pF |
| decision_ns | largest time from the CLKL edge to valid levels | printed only |
| settle_error_mv | largest bottom-plate residue at the latch edge | printed only |

The bench's own measurements are tested on stand-in comparators in tests/test_comparator_bench.py. The trip point at tt and 0.60 V is also compared with a hand calculation from the extracted capacitances (`python -m mdac.threshold_check`, run by `make signoff`). It solves the charge balance above with the capacitance between each top plate and each bottom plate and with each top plate's whole extracted capacitance, so a difference between CTP and CTN enters as the offset it causes. It fails beyond 15 mV, which a swapped reference (250 mV) or a ratio off by two (62 mV or more) exceeds.

## Results

### Extracted layout

The sign-off rows come from the CI script on a clean clone of commit feec693 (`bash .ci/run`, which runs `signoff run signoff/mdac.toml`), with Magic's extracted netlist of mdac_comp (parasitics "c"). The crossings were run once, outside CI, with `signoff sim signoff/mdac-crossings.toml comparator --corner slow_cold --samples 0` and the same for fast_hot_low, at commit feec693. Trip points in mV at 0.55 / 0.60 / 0.65 V common mode, decision time (worst of both comparators and both sides) and slack to PH2 rise:

| Corner | Upper trip | Lower trip | Decision | Slack | Input capacitance |
|---|---|---|---|---|---|
| tt | 142.97 / 141.72 / 140.47 | -114.84 / -114.84 / -114.84 | 0.543 ns | +0.587 ns | 0.186 pF |
| slow_hot | 140.16 / 139.53 / 138.59 | -116.41 / -116.72 / -117.03 | 0.895 ns | +0.019 ns | 0.195 pF |
| fast_cold | 144.53 / 143.28 / 142.03 | -111.41 / -111.72 / -111.72 | 0.358 ns | +0.898 ns | 0.178 pF |
| slow_cold (crossing) | 122.03 / 123.28 / 124.53 | -102.97 / -105.16 / -107.66 | 0.948 ns | -0.029 ns | 0.185 pF |
| fast_hot_low (crossing) | see the table below | | 0.625 ns | +0.512 ns | 0.179 pF |

| Corner | threshold_error_mv | offset_upper_mv | offset_lower_mv | settle_error_mv |
|---|---|---|---|---|
| tt | 17.97 | +16.72 | +10.16 | 15.6 |
| slow_hot | 15.16 | +14.53 | +8.28 | 3.9 |
| fast_cold | 19.53 | +18.28 | +13.28 | 19.5 |
| slow_cold (crossing) | 22.03 | -1.72 | +19.84 | 43.1 |
| fast_hot_low (crossing) | 17.66 | +16.72 | +10.16 | 8.7 |

- comparator_threshold: met at every corner and crossing, worst 19.5 mV at the corners and 22.0 mV at slow_cold (limit 30 mV, design target 20 mV).
- comparator_offset_upper and comparator_offset_lower: sigma of 40 samples at tt 12.23 and 10.86 mV (limit 20 mV, design target 12 mV).
- comparator_decision: met at the three corners, with 0.019 ns to spare at slow_hot. It is missed by 0.029 ns at the slow_cold crossing.
- comparator_input_cap: missed at every corner (limit 0.12 pF). It stays in signoff/pending.
- The hand calculation of the trip point gave 130.73 mV at tt and 0.60 V against 141.72 mV simulated (+10.99 mV, tolerance 15 mV).

Both comparators' trip points sit about 13 mV above where the ratio puts them, so the remaining error is an offset of the latch that the layout leaves, not a ratio error. The extraction gives TN about 1.4 fF more than TP, which accounts for about 4 mV of it through the common step (the hand calculation's share), and the rest comes from differences in the latch rows that the mirrored orders do not fully remove.

### Schematic

The same bench on the xschem netlist (`signoff sim signoff/mdac.toml comparator --schematic --samples 0`, at commit feec693):

| Corner | Trip at 0.60 V | threshold_error_mv | Decision | Slack | Input capacitance |
|---|---|---|---|---|---|
| tt | +-117.34 | 7.97 | 0.366 ns | +0.887 ns | 0.125 pF |
| slow_hot | +-120.78 | 4.53 | 0.603 ns | +0.515 ns | 0.133 pF |
| fast_cold | +-116.41 | 8.59 | 0.234 ns | +1.098 ns | 0.118 pF |

The extracted decision time is 0.18 / 0.29 / 0.12 ns longer than the schematic's at tt / slow_hot / fast_cold, against 0.46 to 0.96 ns for the first layout. The extracted clock chain fires CLKL about 0.3 ns later than the schematic's at slow_hot, which takes most of the difference in slack.

### Input capacitance

By hand, a unit is 1.5 fF/um2 x 6.40 um2 + 0.04 fF/um x 10.12 um = 10.0 fF, so CIN is 80.0 fF, and the extraction gives 85.8 fF between each top plate and its CIN plate with the wiring under the straps. The switches on the tracked node add their channels (4 um + 8 um at 0.13 um, about 19 fF at the model's 2.24 nm oxide with an inversion factor of 0.8), their junctions (about 6 fF) and the drain and overlap of the 12 um pull-up (about 8 fF), about 33 fF in all. The hand sum of 113 fF compares with 0.125 pF for the schematic at tt, 10 % apart. The extracted cell adds about 61 fF of wiring: the arrays' bottom-plate lines and buses with their coupling to CREF, the channel tracks to the switch parts, and the tracks and straps in the switch rows.

We took three steps towards the 0.12 pF, which the bench could only measure once they were all in: units of 10 fF instead of 12.5 fF, one array a side with short bottom-plate lines, and no shield tracks beside the bottom plates in the channel. In extractions of the working trees between commits 99a79f7 and feec693 (not committed, `signoff extract` of the layout against its own netlist) the total capacitance on BIP fell from 155 fF to 131 fF with the first two steps and stayed there with the third, which traded VSS coupling for coupling to BRP. The bench then read 0.164 / 0.173 / 0.155 pF at tt / slow_hot / fast_cold. The input switches later had to grow from 1 um / 2 um to 4 um / 8 um, because at slow_cold the smaller gate did not track (the bench read half the capacitance on one pin), and the pull-ups from 8 um to 12 um for settling, which brought the figure to the 0.186 pF above. The row needs a smaller switch network, such as a bootstrapped input switch, and an array whose bottom-plate lines do not run under the other group's plates. Note that the sizing counts the 0.12 pF budget, not the 0.19 pF the cell has now.

### Layout attempts for the decision row

The first layout (commit d8aeef2) routed every net through the channel and missed the row by 0.20 / 1.46 ns at tt / slow_hot. The steps below were measured with ngspice on the extracted netlists (`signoff extract`) of working trees between commits 99a79f7 and feec693, which are not committed, with the corner headers that signoff writes. The first three steps ran the bench of commit 99a79f7 (12-step bisection over 200 mV), the others the bench of feec693. Slack is at tt / slow_hot, in ns, and the threshold error is the worst of the corners that were run.

| Step | Slack | Worst threshold error |
|---|---|---|
| latch and clock chain in one stack, one shared array, tracks in first-use order | not measured | both trip points at the window's edge, an offset of about 100 mV |
| mirrored track orders with shields in the latch rows and the pair, one array a side | +0.02 / -0.94 | 29.5 mV (tt and slow_hot) |
| mirrored per-side switches, 10 fF units, short bottom-plate lines | -0.14 / -1.17 | 18.4 mV |
| output inverters in the latch rows, no shield between LP and LN | -0.22 / -1.24 | 23.6 mV, taken back |
| clock chain in a stack of its own | +0.06 / -0.83 | 22.0 mV |
| chain nets grouped by switching direction, faster D1 and D2 | +0.24 / -0.51 | 24.8 mV (settling 39 mV at slow_hot) |
| latch rows without dummies, stronger CLKBB and reference switches | +0.35 / -0.34 | 15.5 mV |
| wider latch devices | +0.31 / -0.39 | 16.7 mV, taken back |
| larger chain drivers | +0.40 / -0.25 | 15.5 mV |
| rows 1 um apart, 2 um PMOS latch fingers | +0.43 / -0.20 | 16.1 mV |
| top plates reset to VCM through transmission gates | +0.52 / -0.08 | 20.8 mV |
| latch fired two inverters after CK3 | +0.64 / +0.11 | 76.1 mV (settling 47 mV), taken back |
| faster D1 and D2, larger pull-ups, output inverters and input switches | +0.59 / +0.02 | 19.5 mV |

## Open

- The input-capacitance row is missed (see Input capacitance) and stays in signoff/pending.
- The decision row is missed by 0.029 ns at the slow_cold crossing, where the reference switch to VREFB is slow (settle_error_mv 43 mV), and holds by only 0.019 ns at slow_hot.
- The input switches are plain transmission gates, not the bootstrapped switches of the stage, so the aperture match with the stage's sampling network is not known.
- The testbench uses ideal references and VCM and drives CLK with 50 ps edges. Kickback onto a shared reference network with both comparators and the MDAC connected has not been simulated.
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
