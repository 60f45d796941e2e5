# loupgen library

loupgen draws matched MOS structures for IHP SG13G2 with klayout.db and writes each cell's netlist from the parameters it was drawn from, not from the geometry, so LVS compares the drawing with the intent. Every coordinate is on the 5 nm grid, and every rule value the generators use is in loupgen/tech.py with the kit's rule name beside it. The devices are the kit's sg13_lv_nmos and sg13_lv_pmos.

## Drawing

A primitive is built from rows of fingers of one kind and size.

- Fingers are grouped in two-finger units that share their outer (source) columns, so a unit is source, gate, drain, gate, source.
- The units of the devices are interleaved in a mirror-symmetric sequence, so every device has its centroid at the middle of the row. At most one device may have an odd unit count, and it takes the centre.
- Each row ends in a dummy finger at both sides. A dummy's gate is tied to the body net and its two columns to the same net, so LVS drops it.
- Gates leave the row on one side. Each gate ends in a contacted poly head, and the heads of one gate net line up on one Metal2 track, so the heads of different nets are staggered.
- Diffusion columns leave the row on the other side as Metal1 strips, each dropping a Via1 on its net's Metal2 track.
- A second row, where there is one, is flipped, so the two gate bands face each other between the rows.
- A closed, contacted tap ring surrounds the rows (ptap for NMOS, ntap in NWell for PMOS), with a Metal1 strap over its whole length. The body net's tracks drop a Via1 on the ring.
- Every net gets a vertical Metal3 strap left of the ring, and its tracks run on Metal2 from that strap. Ports are pins on their straps (Metal3 pin datatype with a text on datatype 25).

A PMOS block is covered by one pSD box over all its fingers and gate heads, and its NWell is the ring's well.

## Primitives

| Primitive | Parameters | Ports |
|---|---|---|
| guardring | kind (ptap, ntap), box, ring width (0.4 um), net | the ring net (VSS or VDD) |
| mirror | kind, w, l, fingers of the input, ratios (1:k for each output), cascode | IN, OUT (OUT1, OUT2, ... for several outputs), VB with a cascode, the rail |
| diffpair | kind, w, l, fingers of each half, pattern (abba, cross), body (rail or S) | G1, G2, D1, D2, S, and the rail when it is the body |

The rail is VSS for NMOS and VDD for PMOS. Sizes are given in nanometres. A cascoded mirror puts its cascode devices in a second row, one diffusion island a unit, because neighbouring cascode units carry different nets at both ends. The cross pattern places the pair as A B over B A, so the halves share a centroid in both directions.

The library refuses, with an error that names the parameter, and draws nothing for:

- a width or length under the kit's minimum (0.15 um, 0.13 um), or off the 5 nm grid;
- a finger width under 0.3 um (one contact with its Activ enclosure, which the library draws as its least) or over 10 um;
- a device kind other than nmos and pmos, or a ring kind other than ptap and ntap;
- a finger count the pattern cannot use (odd, a pair not a multiple of 4, or two devices with odd unit counts);
- a kit other than sg13g2.

A build writes the GDS and the netlist to temporary names and renames both only when both are complete, so a failed build leaves no partial file.

## Reference cells

`loupgen build` writes build/gds/NAME.gds and build/spice/NAME.spice for each reference cell.

| Cell | Devices | Pattern | Ports | Area |
|---|---|---|---|---|
| lg_mirror_n | NMOS 1:2, 2 um / 1 um fingers, 2 input and 4 output fingers | OUT IN OUT | IN OUT VSS | 90.0 um2 |
| lg_mirror_p | PMOS 1:1 cascoded, 2 um / 1 um fingers, 4 input and 4 output fingers in each row | IN OUT OUT IN | IN OUT VB VDD | 242.9 um2 |
| lg_pair_n | NMOS pair, 2 um / 1 um fingers, 8 a half | ABAB BABA | G1 G2 D1 D2 S VSS | 194.5 um2 |
| lg_pair_p | PMOS pair in its own well tied to S, 2 um / 0.5 um fingers, 8 a half | AABB over BBAA | G1 G2 D1 D2 S | 166.2 um2 |

They are signed off by signoff/loupgen.toml, once for each pair (variants loupgen-n and loupgen-p), because a sigma row takes exactly one offset a sample. Both variants run DRC with the kit's KLayout deck and LVS and extraction with Magic and netgen on all four cells. The benches simulate the extracted netlists with wire resistance and capacitance (parasitics = "rc").

## Benches

- mirror: 20 uA into each mirror, with the output held at the input's voltage by a voltage-controlled source, so that the figure is the ratio error of the drawn devices and their wiring rather than the output conductance. The cascode gate of lg_mirror_p is biased by a bench PMOS of one input finger at 20 uA. The bench prints ratio_error_pct as a magnitude for each mirror.
- pair_n and pair_p: a 40 uA ideal tail, drains held by voltage sources (0.4 V below VDD for NMOS, 0.3 V for PMOS), input common mode 0.7 V (NMOS) and 0.45 V (PMOS). A DC sweep of the differential input over +-30 mV in 20 uV steps finds where the drain currents balance. The offset is printed with its sign, because the sigma row needs the signed spread.

The measurements in these decks have their own tests (tests/test_benches.py), which run them in ngspice on stand-in cells of known ratio and offset.

## Results

From the CI script on a clean clone of commit 28850df (`bash .ci/run`, signoff 1.6c, runs loupgen-n and loupgen-p), extracted layouts.

| Figure | Cell | tt | slow_hot | fast_cold | Limit |
|---|---|---|---|---|---|
| ratio error (%) | lg_mirror_n | 0.101 | 0.076 | 0.124 | at most 1 |
| ratio error (%) | lg_mirror_p | 0.048 | 0.042 | 0.055 | at most 1 |
| offset without mismatch (mV) | lg_pair_n | -0.026 | -0.027 | -0.025 | at most 0.5 |
| offset without mismatch (mV) | lg_pair_p | -0.00009 | -0.00009 | -0.00009 | at most 0.5 |
| offset sigma, 40 samples (mV) | lg_pair_n | 1.26 | | | at most 2 (stretch) |
| offset sigma, 40 samples (mV) | lg_pair_p | 1.08 | | | at most 2 (stretch) |

DRC and LVS pass on all four cells. The capacitor array row (cap_group_error) is still pending.

The remaining mirror error and the lg_pair_n offset come from wire resistance, since both fall to a few ppm with capacitance-only extraction. The common-source track of a one-row pair is fed from the strap on the left, so the A and B units see slightly different source resistance. The cross pattern of lg_pair_p balances this in both directions.

## Build time

`make benchmark` builds the four reference cells with loupgen and, in the same run, places the same 66 fingers (dummies included) as kit PCells in `klayout -zz`, three times each. On an 8-core machine loupgen took 0.29 s of wall time against 3.3 s for the PCell script (ratio 0.09), most of which is KLayout's start-up with the kit. The drawing alone took 35 ms against 14 ms, and loupgen's drawing includes the guard rings and routing that the PCell script does not draw.
