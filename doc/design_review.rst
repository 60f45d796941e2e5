======================
Design review findings
======================

The MDAC front stage is a 1.5-bit stage of a 10-bit, 20 MS/s pipeline
converter at 1.2 V in IHP SG13G2, and it is the block that proves the loupgen
library of matched layout primitives. The findings below come from the review
of its plan (Design review of the MDAC plan, sections Serious and Minor), made
before any design work. They were not re-simulated for this table.

The library now contains the guard ring, mirror, differential pair, capacitor
array, resistor, block, switch (with the transmission gate), composition and
stack primitives with their reference cells (lg_mirror_n, lg_mirror_p,
lg_pair_n, lg_pair_p, lg_caps, lg_resistor, lg_switch, lg_tgate, lg_block,
lg_compose, lg_stack), signed off with DRC, LVS and benches for mirror ratio
error, pair offset, capacitor group error, resistor ratio error and the
transmission gate's on-resistance, and the matching check (loupgen check) with
its two planted faults. Of the stage, the sizing code, the op amp (mdac_ota)
and the comparator (mdac_comp) exist, each as a schematic and a layout. The
opamp, loop and settling benches run on the extracted op amp at the corners,
the loop bench also at two crossings, the opamp and loop benches on its
schematic at three crossings, and the comparator bench on the extracted layout
at the corners, with 40 mismatch samples at tt, and at two crossings. The loop
bench draws the capacitor network and its switches itself. The switches and
capacitor network of the stage (mdac_sc), the stage layout and the stage
benches do not exist yet.
Rows name the test or run that covers them, or the one that is planned.

Findings of the plan review
===========================

Severity follows the review, which groups its findings as serious or minor.
No requirement was eased by a fix.

.. list-table::
   :header-rows: 1
   :widths: 6 32 8 32 22

   * - ID
     - Failing case
     - Severity
     - Fix adopted
     - Covered by
   * - DR-1
     - In an operating-point run, nodes that only charge defines settle at
       the wrong value (a bootstrapped gate at 0.31 V instead of Vin + VDD,
       an SC-CMFB control node at 0.13 V instead of about 0.45 V). The loop
       bench then loses the next stage's 0.8 pF and reads 77 degrees, and
       with Cc halved it still reads 62 degrees, so the planted fault passes.
     - serious
     - These nets are labelled in the top cell and held through a bench-only
       1 Tohm resistor at the value a short transient gives. Benches print
       the held values and fail when a switch that should be on has less
       than 90% of VDD. The loop bench prints the load it sees.
     - loop bench: the CMFB control node is held at the value its
       60-period transient ends with, and the bench fails a flip or
       next-stage input switch with less than 90% of VDD of gate drive and
       prints the load each output sees (2.02 / 2.17 / 1.87 pF at tt /
       slow_hot / fast_cold on the schematic). With Cc halved it reads 46.6 /
       47.1 / 44.9 degrees. Not built yet: the noise bench, the cc_halved
       fault run (comes when phase_margin passes on the extracted op amp)
   * - DR-2
     - A plain inductor in the DC loop of the opamp bench puts the input
       common mode at 0.6 V instead of about 0.35 V. At slow_hot the tail is
       left with 0.04 V and each side carries 22 uA instead of 54 uA, so the
       bench measures a starved amplifier.
     - serious
     - A VCM - VCMI level shift is placed in series with the inductor. The
       bench prints the input common mode and fails when it is more than
       10 mV off.
     - opamp bench (input_cm_error_mv, failing past 10 mV, with stand-in
       tests of 8 and 12 mV in the opamp bench tests). The bench holds the
       inputs at VCMI plus the shift and reports where the level shift
       alone would put them, because a held CMFB leaves the common mode
       unregulated (see the op amp note). Measured 0.8 to 7.0 mV over the
       corners and crossings on the schematic
   * - DR-3
     - The CMFB loop closes inside mdac_ota. A probe at any pin leaves it
       closed, and cm_phase_margin then measures a path with no meaning.
     - serious
     - mdac_ota gets SENSEP and SENSEN pins, which mdac_stage joins to the
       outputs. The CM probe is placed between the outputs and these pins.
     - the SENSEP and SENSEN pins of mdac_ota (netlist test holds the port
       order) and the loop bench's common-mode probe between them and the
       outputs: cm_pm_deg 109.0 / 105.7 / 112.0 degrees on the schematic,
       with stand-in tests in tests/test_loop_bench.py
   * - DR-4
     - The stage transient starts with the CMFB node wherever leakage left
       it. Two warm-up conversions remove only half of a 0.32 V error, and
       at slow_hot the first test level then drives a PMOS load into triode.
     - serious
     - Labelled nodes start from .ic values. The bench warms up until the
       output common mode moves less than 2 mV per conversion and fails when
       it has not settled after eight conversions.
     - not built yet: stage bench warm-up check
   * - DR-5
     - During the PH1 reset the op amp has its inputs tied and no feedback.
       A 1 mV offset, which is a routine Monte Carlo sample with a pair sigma
       near 1 mV, saturates the first stage and leaves 0.6 V differential
       against the reset switches. Recovery costs 4 to 5 ns of amplify, or
       about 1.33 mV of residue error at the output against 0.98 mV.
     - serious
     - A PH1 switch shorts the first-stage outputs together. A stage Monte
       Carlo row is added.
     - built: the PH1 switch MSH in mdac_ota. Not built yet: stage_mc
       bench, residue_mismatch row
   * - DR-6
     - A triode-input latch with 0.13 um devices, tuned at 0.6 V common
       mode, has a 101 mV threshold error at ss, -40 C and 0.55 V. With three
       sigma of offset added this leaves the 125 mV correction range, while a
       run at 0.6 V alone shows under 1 mV.
     - serious
     - The comparator and stage benches run at 0.55, 0.60 and 0.65 V and
       each result is judged. The device length is chosen from that sweep,
       and the shortest bench of every block is run at every crossing.
     - comparator_threshold row at 0.55, 0.60 and 0.65 V on the extracted
       mdac_comp at tt, slow_hot and fast_cold (signoff run
       signoff/mdac.toml), and the comparator bench at slow_cold and
       fast_hot_low (signoff sim signoff/mdac-crossings.toml), recorded in
       the comparator note. Not built yet: stage bench at three common modes
   * - DR-7
     - The residue budget closed at 976 of 977 uV with no margin. It took
       the gain at the operating point, although at slow_hot the second
       stage falls from a gain of about 15 to 5 near the top of the swing,
       which adds 10 to 20% error. It had no line for the extracted Cs/Cf
       ratio or for mismatch.
     - serious
     - The budget closes at 77%, with 74 dB of gain over the swing and a
       line for the extracted ratio. A residue_mismatch stretch row is judged
       after the constant stage offset is removed.
     - swing_gain stretch row on the schematic (80.2 dB at slow_hot, 76.8
       dB at the weakest crossing case) and the residue budget in the
       sizing tests. Not built yet: residue_mismatch row
   * - DR-8
     - A telescopic first stage with one fixed VCMI reaches only 62 to 66 dB
       in all at slow_hot and 56 to 61 dB at the fast-hot-low crossing
       within 1.08 V. Raising VCMI starves the tail at ss, -40 C.
     - serious
     - Gain-boosted cascodes are used from the start, the input pair sits in
       its own NWell tied to its source, and a replica generates VCMI on
       chip. The sizing code prints a headroom and gain table at ss -40 C,
       ss 125 C and ff 125 C, at 1.08 V and with the +-42 mV common-mode
       shift.
     - opamp bench at the three corners and, through the crossing
       configuration, at slow_cold, fast_hot_low and
       slow_devices_fast_passives with -42, 0 and +42 mV: every run meets
       66 dB DC and 74 dB swing gain on the schematic (op amp note). Only
       the NMOS cascodes are boosted; the reason is in the op amp note.
       Headroom and gain table of the sizing code
   * - DR-9
     - A noise factor of 2 is too low. The kit's PMOS pair has a gamma near
       1.4 and its NMOS loads add more, which gives about 3.4 plus 9 to 14%
       flicker. At 125 C with small capacitors the total reaches 232 to
       246 uV against 244 uV. The sampled term of the plan was also
       miscomputed (155 uV, not 135 uV).
     - serious
     - The noise factor is taken from a .noise run in the sizing code.
       C = 0.5 pF and Cc = 0.7 pF give 202 uV, integrated from 1 kHz to
       10 GHz.
     - n from a .noise run of the first stage in the sizing code (sizing
       tests), 3.4 at tt. Its deck's fixed biases leave the PMOS cascode out
       of saturation with the real sizes, so n is still to be measured again
       (sizing note, open points). Not built yet: noise row at corners,
       trnoise study
   * - DR-10
     - With one unit size, Cf larger by 10% means 4.4 units or a change that
       moves Cs as well. A change to the schematic alone fails LVS and is
       never simulated. Under a layout fault sign-off reaches only top-cell
       labels, so probes of inner nets would void the stage run, which does
       not count as a catch.
     - serious
     - caparray takes a unit size per group. Stage figures come only from
       ports and top-cell labels, and inner clock edges are measured in the
       clocks bench.
     - built in the library: a unit size a group (test_unit_size_a_group in
       the caparray tests). Not built yet: cf_enlarged fault run
   * - DR-11
     - Edge order was printed but gated nothing. The comparators latched on
       the same edge that opens the top plates, so the kickback argument
       rested on a race, and the 0.5 ns between our PH2 fall and the opening
       of the next stage's top plates was never checked.
     - minor
     - The comparators latch on a delayed copy of the PH1E fall. An own row,
       clock_edge_gap, requires at least 0.1 ns over every ordered pair of
       edges.
     - not built yet: clocks bench (clock_edge_gap)
   * - DR-12
     - The settling arithmetic gave the same 23 ns to 7.6 time constants and
       to 4 ns of slewing. The second pole left out the first-stage output
       capacitance. The output step is 0.36 V per side, not 0.25 V, because
       the next stage connects still holding its charge, and the slew
       currents did not follow from the stated capacitors.
     - minor
     - Slewing and DAC delay together take at most 3.5 ns, computed with the
       real 0.36 V step and a 160 uA tail. The crossover is at least 64 MHz
       at slow_hot, the second pole includes C1, and Rz is sized as a
       nulling resistor.
     - slew, settling and crossover in the sizing code and its tests. Not
       built yet: stage bench at slow_hot
   * - DR-13
     - At fast_cold a bootstrapped gate heads to about 2.2 V at turn-on
       while the drain still holds 0.35 V. Sign-off does not check this
       stress.
     - minor
     - An own row, switch_stress, limits it to 1.5 V, read from labelled
       nets.
     - not built yet: stage bench (stress_v)
   * - DR-14
     - A matching check that searches for pairs without hints flags the DAC
       switch pairs and the reset gates.
     - minor
     - Matched groups are found by their primitive cells, and the check must
       pass on the real stage layout.
     - built in the library: loupgen check judges only cells whose device
       shapes carry the primitive's marker, and an unmarked pair beside a
       marked one is not judged (matching tests). Not built yet: the check
       on mdac_stage
   * - DR-15
     - The loop bench used one DAC state, but the zero-level switch in
       series with Cs is the weakest path.
     - minor
     - phase_margin is the smallest margin over the three DAC states.
     - loop bench, pm_deg and worst_state: the zero state is the weakest
       at every corner on the schematic (71.9 against 73.7 degrees at tt),
       with stand-in tests of unequal states in both orders
   * - DR-16
     - A transmission gate for the DAC zero level would need about
       80/160 um to reach 1.25 kohm at ss, -40 C, because a 4/8 gate
       measures 24 kohm.
     - minor
     - The zero level uses a bootstrapped switch to VCM or a switch that
       shorts the two Cs bottom plates.
     - not built yet: crossing study
   * - DR-17
     - Comparator figures that are signed or missing fail for the wrong
       reason. A negative value meets a lone maximum whatever its size, and
       a bisection that finds no trip point gives no measure at all.
     - minor
     - Figures judged against a lone maximum are printed as magnitudes, and
       measures that a bisection can miss are listed under may_fail. Case 7.1
       below limits the magnitude rule to figures judged directly against a
       lone maximum.
     - comparator bench: threshold_error_mv is a magnitude, the offsets are
       signed for their sigma rows, validu and validl are listed under
       may_fail and a missed one takes the end of the run, and undecided
       bisection steps stop the run (test_comparator_bench.py:
       test_wrong_decision_fails, test_undecided_comparator_stops_the_bench)
   * - DR-18
     - The first CI budget came to about 51 CPU minutes of benches before
       extraction, or 45 to 55 minutes of wall time on 2 cores, against a
       60 minute limit.
     - minor
     - Every bench has a target time, the CPU budget is about 90 minutes,
       and the CI script prints the time of each step.
     - the CI script prints the wall and CPU time of each step; the stage
       benches and their budget are not built yet
   * - DR-19
     - A rough count puts the stage at about 18000 um2 against the
       15000 um2 stretch row.
     - minor
     - None. The row is left as it is because it is a stretch row and gates
       nothing.
     - not built yet: area figure of mdac_stage (area_um2) in stage sign-off

Second review of the plan (issue 7)
===================================

A second review of the plan was filed as issue 7. Its three cases were found by
reading the plan, and nothing was simulated for them. Each gives the rule the
part must follow when it is built.

.. list-table::
   :header-rows: 1
   :widths: 6 40 40 14

   * - Case
     - Failing case
     - Rule
     - Status
   * - 7.1
     - The comparator offset rows judge a sigma, but the bench prints the
       offsets as magnitudes. For zero-mean normal x the standard deviation
       of \|x\| is about 0.60 sigma, so the rows read about 40% low. A true
       sigma of 33 mV reads 19.9 mV and passes the 20 mV row, yet 3 sigma
       (99 mV) plus 30 mV of threshold error exceeds the 125 mV correction
       range.
     - Figures judged by a sigma statistic are printed with their sign. Only
       figures judged directly against a lone maximum are printed as
       magnitudes. Note that this applies to the library's pair offset as
       well.
     - the comparator bench prints offset_upper_mv and offset_lower_mv
       with their sign (test_fixed_threshold_error checks both signs), and
       the library's pair bench prints the signed offset of every run
   * - 7.2
     - No bench checks that a comparator has decided before PH2 rises. A
       comparator that needs 4 ns at 0.5 mV overdrive passes every row, but
       the DAC is still undecided 2.7 ns into amplify. The settling error
       then rises from about 150 uV to about 450 uV, and the output total to
       about 1050 uV against 977 uV.
     - The comparator bench measures the decision time at a stated small
       overdrive on both sides of the trip point, at every corner and at
       slow_cold. It fails when the outputs are not valid logic levels by
       the rise of PH2.
     - comparator_decision row of signoff/mdac.toml (decision_slack_ns at
       least 0), measured on the extracted mdac_comp at tt, slow_hot and
       fast_cold, and at slow_cold in the crossings run; the bench's timing
       is tested by test_decision_near_ph2. The row is missed on the
       extracted layout and stays pending (see the comparator note)
   * - 7.3
     - Full-scale residue is never run with the input common mode shifted,
       because only the four levels nearest the thresholds run at 0.55 and
       0.65 V. At slow_hot with 0.65 V common mode and +0.49 V input, a total
       gain of 67 dB gives about 510 uV of gain error instead of 240 uV, and
       the budget total reaches about 1020 uV against 977 uV.
     - The stage bench adds the -0.49 V and +0.49 V levels to its runs at
       0.55 V and 0.65 V common mode. They are judged by the same residue,
       code and stress rows.
     - not built yet

Review of the capacitor-ratio comparator
========================================

These findings were made on the plan of the capacitor-ratio comparator,
before the cell existed.

.. list-table::
   :header-rows: 1
   :widths: 6 32 8 32 22

   * - ID
     - Failing case
     - Severity
     - Fix adopted
     - Covered by
   * - DR-20
     - A mid-rail switch of 4 um / 8 um is 19 to 24 kohm at ss, -40 C,
       1.08 V. CIN has then made only 53 to 63% of its step when the latch
       fires 0.3 ns later, and the trip point lands near 170 to 200 mV.
     - serious
     - The CIN bottom plates are pulled to VDD through PMOS switches with
       their full gate drive instead of being shorted to each other, so no
       mid-rail or bootstrapped switch is needed. The latch fires three
       inverters after the bottom-plate edge, and the bench prints the
       bottom-plate residue at the latch edge (settle_error_mv).
     - comparator bench at slow_cold (signoff sim
       signoff/mdac-crossings.toml): threshold error 22.0 mV, residue
       43 mV from the slow BRN reference switch, recorded in the comparator
       note
   * - DR-21
     - The decision window shrinks to about 0.9 ns because top-plate
       opening, bottom-plate switching and latch are three buffered edges,
       and 1 mV of overdrive reaches the latch as about 0.6 mV.
     - minor
     - The cell makes its three edges from CLK (PH1E) with its own inverter
       chain, and the bench drives CLK and judges the outputs against PH2
       rise, 1.5 ns after the CLK fall.
     - comparator_decision row, met on the extracted layout at the three
       corners (least slack 0.019 ns at slow_hot), missed by 0.029 ns at
       the slow_cold crossing. Not built yet: the clocks bench pair "bottom
       plates moved before latch"
   * - DR-22
     - A one-unit CREF on each side cannot sit on the centroid of a shared
       array.
     - minor
     - CIN is eight and CREF two units of 10 fF on each side, in an array
       of its own a side, so every group has an even count and shares its
       array's centroid.
     - loupgen check on build/layout/gds/mdac_comp.gds in make check (array
       and pair centroids 0.00% of the pitch)

Review of the extracted comparator and the op amp schematic
===========================================================

These findings were made on the first extracted comparator and the op amp
schematic. The sizing figures below are from `python -m mdac.sizing` (its
note, doc/mdac_sizing.md, names the commit).

.. list-table::
   :header-rows: 1
   :widths: 6 32 8 32 22

   * - ID
     - Failing case
     - Severity
     - Fix adopted
     - Covered by
   * - DR-23
     - The loop had 29 to 37 degrees of phase margin against 56 to 68 in
       the sizing's two-pole model, because the model left out the CMFB
       capacitors on each output and the pole of the 80 um / 1 um PMOS
       cascode at the pair's drain.
     - serious
     - A loop bench with Tian probes in differential and common mode in
       the three DAC states runs on the schematic. The PMOS cascodes are
       24 fingers of 2.5 um / 0.5 um (with their replica), and Rz is a
       nulling resistor of about 3.2 kohm whose zero sits near the output
       pole. The sizing's model is not yet held to the bench.
     - loop bench through signoff run signoff/mdac.toml on the netlist of
       commit 66656b8: 71.9 / 73.1 / 68.3 degrees at tt / slow_hot /
       fast_cold, 66.2 to 70.4 at three crossings, phase_margin/schematic
       met and the row pending until the layout exists. Stand-in tests in
       tests/test_loop_bench.py and the gate-break comparison in
       tests/test_loop_second_method.py (agreement within 0.01 degrees at
       tt). The sizing's loop model (node by node from an operating point
       of the netlist) gives 74.2 / 75.6 / 69.1 degrees and is held within
       5 degrees of the bench at tt by tests/test_sizing_loop_model.py
   * - DR-24
     - The comparator put 500 fF of CIN a side on whatever drives it, so
       the next stage's two comparators loaded the op amp with 1.0 pF a
       side against the 30 fF in the sizing.
     - serious
     - CIN is 80 fF and CREF 20 fF a side (10 fF units). The comparator's
       budget, INPUT_CAP = 0.12 pF a side, stands in mdac/comparator.py,
       the sizing takes it from there, and a row of our own
       (comparator_input_cap) holds the extracted cell to it.
     - comparator bench, input_cap_pf: 0.186 / 0.195 / 0.178 pF at tt /
       slow_hot / fast_cold, missed and pending (wiring and switches add
       about 100 fF to CIN); sizing tests
       test_comparator_term_is_the_comparators_own_input_cap and
       test_comparator_budget_is_the_sign_off_row. Not built yet: the
       stage bench at slow_hot with +-0.49 V
   * - DR-25
     - The 1 mA supply did not close. The op amp alone drew 615 / 576 /
       673 uA, and slewing 0.36 V in the allowance with the real load asked
       for 391 uA a side in the second stage.
     - serious
     - The supply table takes the op amp's branch currents from runs of
       its netlist at each corner, and the slew check is replaced by one
       that adds the rising slew through the second stage's PMOS load, the
       DAC switches and the settling time constants at slow_hot with the
       real load against the 23.5 ns window.
     - sizing: supply 69.6 / 65.7 / 75.5% of 1 mA at tt / slow_hot /
       fast_cold (closes at 80%), tests/test_sizing_supply.py. The window
       check does not close: 26.4 ns at slow_hot (7.0 ns of rising slew at
       51 V/us and 18.9 ns of settling), held as a listed miss in
       tests/test_sizing_settling.py. Not built yet: the stage bench's
       supply figure
   * - DR-26
     - The op amp noise term was about 20% low, because the loop's noise
       bandwidth was 1.5 times f gm1 / (4 Cc).
     - serious
     - The op amp term uses the noise bandwidth of the loop bench's zero
       state and n from a .noise run of the op amp netlist itself.
     - sizing: noise bandwidth 158.2 / 131.6 MHz in the sizing case and at
       slow_hot against 150.7 / 120.4 MHz by f gm1 / (4 Cc), n 4.41 / 3.97,
       total 230 uV (94% of 244 uV) in the sizing case. The bandwidth is
       held within 10% of a closed loop driven at the pair's drains at
       slow_hot (tests/test_sizing_noise_bandwidth.py). The op amp's tail
       and NMOS loads sit 31 to 36 mV below the PSP vdss in those runs, an
       unmet check of the note. Not built yet: the noise bench
   * - DR-27
     - VCMI is 0.41 to 0.72 V, not 0.35 V, so an NMOS top-plate switch
       needs far more width than planned.
     - serious
     - The top-plate switch is sized at the op amp's own VCMI at the three
       corners and two crossings, and its capacitance goes into Cp.
     - sizing: 9 fingers of 2 um (18 um), 0.459 ns with Cs + Cf at
       fast_hot_low, the worst corner, and Cp 0.2002 pF without and 0.2173
       pF with the switch (tests/test_sizing_switches.py). Not built yet:
       the stage bench's switch prints and mdac_sc
   * - DR-28
     - Pulling CIN to VDD kicked about 64 fC a comparator a side into the
       driving output, and the stage had no source for VCML.
     - minor
     - CIN is six times smaller, and the top plates reset through
       transmission gates to VCM, so VCML is VCM and needs no source of
       its own. The PMOS input switches open one inverter before the
       pull-ups turn on, and the NMOS input switches on the same edge as
       the pull-ups; the kick that remains has not been measured.
     - comparator bench with VCML tied to VCM at every corner and crossing.
       Not built yet: the stage bench's output common mode at the start of
       amplify, which measures the kick
   * - DR-29
     - The thesis's limit on the skew between the comparators' and the
       stage's sampling instants (EQ 45) was not in the sizing.
     - minor
     - The sizing computes the limit from EQ 45 (Low-Power Low-Voltage
       Analog-to-Digital Conversion Techniques using Pipelined
       Architectures, section 5.2).
     - sizing: 3.02 ns for a 10 MHz input with 30 mV of comparator error,
       2.19 ns with 56 mV and 1.11 ns with 90 mV, with a case worked by
       hand in tests/test_sizing_skew.py. Not built yet: the clocks bench,
       which measures the skew
   * - DR-30
     - The extracted op amp of the first layout rang in the amplify window
       at slow_hot and left 0.50 to 0.58 LSB of dynamic error, and its two
       halves were unequal.
     - serious
     - No class-AB stage. The op amp is drawn again in two rows about one
       channel, its halves mirrored about the input pair, tail and bias.
       Rz and the NMOS across it are sized in DR-32.
     - the phase_margin and opamp_settling rows on the extracted cell
       (loop and settling benches) and the cc_halved fault where it is
       planted. Not built yet: the stage bench at slow_hot
   * - DR-31
     - The sizing's slew term does not match the transient of the drawn
       network, which had no output reset to VCM.
     - minor
     - The outputs reset to VCM in PH1, and the sizing's slew and settling
       check is to be held to the settling transient at slow_hot.
     - the settling bench and tests/test_sizing_settling.py, which holds
       the sizing's slew and settling times to it (listed misses while they
       differ by over 10 %)
   * - DR-32
     - Extracted margin 58.0 and 59.9 degrees at two crossings: an rppd Rz
       does not follow 1/gm2.
     - minor
     - Rz of 5.2 um with an NMOS across it, gate at VDD.
     - crossing_phase_margin row; slow_devices_fast_passives stays out of
       reach (59.4 degrees)
