# loupgen library

loupgen draws matched MOS structures, MIM capacitor arrays and blocks of unmatched MOS devices for IHP SG13G2 with klayout.db and writes each cell's netlist from the parameters it was drawn from, not from the geometry, so LVS compares the drawing with the intent. Every coordinate is on the 5 nm grid, and every rule value the generators use is in loupgen/tech.py or loupgen/caparray.py with the kit's rule name beside it. The devices are the kit's sg13_lv_nmos, sg13_lv_pmos and cap_cmim.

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

### Track order

By default the tracks of a row stand in the order the nets are first used, and each runs from its strap to its last via. That leaves the two halves of a matched pair with different neighbours and different track lengths, which a DC bench does not see but a dynamic latch turns into offset (a few femtofarads of difference moved the comparator's trip point by tens of millivolts). A block can therefore be given an order, a dict of three lists:

- columns: the column-side tracks, nearest the diffusion first;
- gates: the gate-side tracks, nearest the diffusion first;
- straps: the Metal3 straps, nearest the ring first.

A net named more than once gets shield tracks or shield straps, which join at the net's straps and run the whole row. With an order every track runs the whole row, so both halves of a pair carry the same length; `full: False` in the order keeps the shields whole but ends the other tracks at their last via, for rows (such as a clock chain) where length costs speed and nothing is matched. Each list must name every net of its side (straps every net of the block) and no other net. A diffpair always draws with the order columns S D1 S D2 S, gates B G1 B G2 B (B the body, or S) and straps of both, so each half stands between two shields.

A PMOS block is covered by one pSD box over all its fingers and gate heads, and its NWell is the ring's well.

Every row's Activ of a mirror or pair carries a GDS property (attribute 1, "loupgen mirror" or "loupgen diffpair"), and every MIM of an array carries "loupgen caparray". The matching check uses it to find the matched groups, and nothing else. Blocks and switches are not matched groups, so their rows carry no property.

## Capacitor array

A caparray places cap_cmim units on a square grid. Each top plate net takes two columns, placed mirror-symmetric about the array's vertical axis, and the second column of a pair runs its sequence upside down. With two top plates (the positive and negative summing nodes) the columns read P N N P, and every group's centroid falls on the centre of the array. A full ring of dummy units surrounds the active ones, each the size of the active unit beside it.

- Unit: MIM square, Metal5 bottom plate 0.6 um beyond it at the sides and 1.2 um above and below, and Vmim squares 0.6 um inside the MIM edge (1.26 um pitch).
- Top plates: one TopMetal1 strap over each column, joined by a bus above the array (outer columns) or below it (inner columns). TopMetal1 never crosses a MIM of another net (the kit's 0.6 um rule for unrelated TopMetal1).
- Bottom plates: one Metal4 line a group under each column, dropping a Via4 in the Metal5 band below each of its units, 0.85 um from the MIM (Via4 may not come within 0.81 um of a MIM). Every line has the same length and runs under its own column's strap, and the lines meet Metal3 buses below the array. With lines="short" each line ends at its group's last unit instead, which keeps a small group's line from under the other group's plates. mdac_comp uses it, because there the coupling between CIN and CREF lines loads the stage input.
- Dummies: the dummies at the ends of an active column are shorted to that column's top plate, with TopVia1 from the strap onto their outer Metal5 band. The dummy columns and corners are shorted to VSS. A shorted dummy is dropped by LVS.
- Spacing: 3 um between MIMs, which leaves 0.6 um between Metal5 plates (wide-metal spacing) and more than 1.64 um between straps.
- Pins: every port ends in a pin at the array's bottom edge (see Pin access below).

The groups are named with their unit counts, each group gets its top plate net, and a group's bottom plate port is its name in capitals. The unit side can be one value or one a group, so a single group can be enlarged as a planted fault would. Counts must be even, and the top plates must have equal unit counts, so that the mirrored columns have equal height. The array refuses, naming the parameter, an empty group list or a group with no units, an odd count, unequal top plates, more than two top plate nets, a unit under the kit's minimum MIM (1.14 um, 1.3 um2) or over its largest (5625 um2), a unit under the 1.62 um that one Vmim with its enclosure needs, and a side off the grid.

### Pin access

Every port of the array can be reached by a wire dropped straight down from its pin, so the array can stand in a composed cell (see Composition). All pins lie on the bottom edge, 1 um long.

| Port | Layer | Route to the bottom edge |
|---|---|---|
| bottom plates | Metal3, 0.5 um | each plate bus runs on to the left, a higher bus 1 um further than the one below it, and drops a riser from its end past the left ends of the lower buses |
| lower top plate (inner columns) | Metal5, 0.3 um | TopVia1 in the middle of its bus, on the array's axis, then a strip under the dummy bus and across the plate buses |
| upper top plate (outer columns) | Metal5, 0.3 um | its bus runs on past the right dummy column to a 2 um TopMetal1 riser 1.64 um clear of the dummy strap, which steps down to a strip like the lower one's at the same height |
| VSS | TopMetal1, 2 um | a riser from the dummy bus under the left dummy column |

Both top plate strips are equal and cross every plate bus once, so each group gains one crossing with its own top plate. The plate buses reach 2 um beyond the right strip. In the extraction of lg_caps the crossings add 0.031 to 0.053 fF to a group. The highest and the lowest bus gain the most (0.053 fF for cs_p and 0.045 fF for cf_n, against 0.033 fF and 0.039 fF for the middle buses), which widens the spread between the groups a little (see Results).

## Primitives

| Primitive | Parameters | Ports |
|---|---|---|
| guardring | kind (ptap, ntap), box, ring width (0.4 um), net | the ring net (VSS or VDD) |
| mirror | kind, w, l, fingers of the input, ratios (1:k for each output), cascode | IN, OUT (OUT1, OUT2, ... for several outputs), VB with a cascode, the rail |
| diffpair | kind, w, l, fingers of each half, pattern (abba, cross), body (rail or S) | G1, G2, D1, D2, S, and the rail when it is the body |
| caparray | groups with unit counts, unit side (or one a group), top plate net of each group, lines (equal or short) | top plate nets, one bottom plate port a group, VSS |
| resistor | groups with segment counts, w, l, connection (series, parallel), pattern (abba) | the group's name with 1 and 2 for each group (A1, A2, ...), VSS |
| compose | parts, each an instance name, a primitive and its connections; the cell's ports; tracks; matched | as given |
| stack | parts as for compose, bottom to top; the cell's ports; spines; gap | as given |

The rail is VSS for NMOS and VDD for PMOS. Sizes are given in nanometres. A cascoded mirror puts its cascode devices in a second row, one diffusion island a unit, because neighbouring cascode units carry different nets at both ends. The cross pattern places the pair as A B over B A, so the halves share a centroid in both directions.

The library refuses, with an error that names the parameter, and draws nothing for:

- a width or length under the kit's minimum (0.15 um, 0.13 um), or off the 5 nm grid;
- a finger width under 0.3 um (one contact with its Activ enclosure, which the library draws as its least) or over 10 um;
- a device kind other than nmos and pmos, or a ring kind other than ptap and ntap;
- a finger count the pattern cannot use (odd, a pair not a multiple of 4, or two devices with odd unit counts);
- a kit other than sg13g2;
- a cell, group, device or net name that is not letters, digits and underscores (an empty name, a space, or a character KLayout would turn into $), and two names of one cell that differ only in case, because SPICE reads them as one;
- in a capacitor array, a top plate net that is also a group's bottom-plate port (its name in capitals) or VSS, and a group named like the dummy units (VSS, DUMMY followed by digits).

A build writes the GDS and the netlist to temporary names, keeps the old GDS as NAME.previous.gds until both new files are in place, and puts it back if the netlist cannot be written. A failed build therefore leaves both old views or both new ones and no partial file, and it ends in one error line (WriteError, a loupgen error and an OSError) naming the file and the cause.

## Block and switch

A block holds MOS devices of one kind and size that are not matched to each other, such as latch devices, clock inverters and switches. It is drawn with the same rows, tracks, guard ring and Metal3 straps as a mirror.

- Every device stands on its own diffusion segment, and the segments are placed left to right in the order given, 0.3 um apart, in one row.
- A device's fingers alternate source and drain columns, starting with a source (S D S D ...), so a device with an even finger count ends on its source and one with an odd count ends on its drain.
- Each segment has a dummy finger at both ends, with its gate on the rail and both columns on the segment's end net. LVS drops a dummy only where that end net is the rail (or the body), because one between two columns of a signal net still joins its gate to that net. A schematic without dummies therefore needs dummies=False on every block whose devices end on a signal net, or must list them as mdac_comp's netlist does.
- The body is the rail of the kind (VSS for NMOS, VDD for PMOS), tied to the guard ring. A PMOS block may instead be given body=NET, one of its own nets, and its ring and NWell are then on that net (a replica of a pair whose well is tied to its source). An NMOS block refuses any body but VSS, because its ptap ring would short the net to the substrate.
- Every net is a port with a Metal3 pin. The ports are the nets in the order they first appear in the device list (drain, gate, then source of each device), with the rail last.
- The netlist has one line a device with ng=1 and m set to its finger count, and one line a dummy.

A switch is a block of one device (M) with its source on A, its drain on B and its gate on G. Because a switch is not matched, its end dummies can be dropped with dummies=False to save area. This shortens the row by l + 0.38 um at each end. Without dummies the body may reach no finger, and it then gets its own Metal2 track to the bottom-left corner of the ring.

A transmission gate (kind tgate) is an NMOS switch with its gate on GN stacked under a PMOS switch with its gate on GP, with A and B in common (see Stack). It conducts over the whole rail while GN is high and GP is low. The stage uses transmission gates for the output reset to VCM and the first-stage short, which are not in the signal path at the sampling instant.

- Both devices take the same finger l. w and fingers are each one value for both or a pair (NMOS, PMOS), so a PMOS twice as wide as the NMOS is given as fingers=(2, 4), or as w=(500, 1000) where each device has one finger (the CMFB switches of mdac_ota).
- The two switches are cells of their own, NAME_n and NAME_p, placed 2 um apart with the NMOS at the bottom, and their nets are joined on Metal3 spines left of them. dummies applies to both.
- The ports are A, B, GN, GP, VDD and VSS. The NMOS body is VSS and the PMOS body (its NWell) is VDD.

| Primitive | Parameters | Ports |
|---|---|---|
| block | kind (nmos, pmos), w, l, devices as (name, drain, gate, source, fingers), order (see Track order), dummies (default True), body (default the rail) | the device nets, then the body |
| switch | kind (nmos, pmos, tgate), w and fingers (or a pair of each for tgate), l, dummies (default True) | A, B, G, the rail; A, B, GN, GP, VDD, VSS for tgate |

A block may drop its dummies too (dummies=False), which the comparator's latch rows do to keep their nodes short. A block with many devices is one long row, because rows are not folded yet.

Besides the refusals that every MOS primitive shares (listed under Primitives), a block refuses, naming the parameter devices:

- an empty device list, or a device that is not a tuple of five values;
- a finger count that is not a whole number of at least 1;
- two devices with one name, compared without case because SPICE names are case-blind;
- a device named dummy, or dummy followed by digits, because those names are kept for the end dummies;
- a device or net name that is empty, not a string or holds a space.

A switch refuses a finger count that is not a whole number of at least 1 (naming fingers), a dummies value other than True or False, and a kind other than nmos, pmos and tgate. A transmission gate also refuses a finger or width pair of more or fewer than two values (naming fingers or w), and each device's w and l are checked as for a switch of its kind.

The matching check does not judge blocks and switches. It fails a file in which no cell carries a marker ("no matched group"), so `make check` is given only the GDS files of the matched reference cells, listed as MATCHED in the Makefile, and a test keeps that list equal to the reference cells that carry a marker.
## Composition

`compose(name, parts, ports, tracks=None, matched=(), below=())` places several primitives in one cell and wires them. Each part is an instance name, a primitive and a map from each of its ports to a net of the new cell. `below` may give a second row in the same form, under the channel (see Two rows).

- Each part is copied into the layout as its own cell and placed as an instance, so the matching check still finds the mirrors, pairs and arrays inside by their markers.
- The parts stand in one row, left to right in the given order, with their bottom edges aligned and 3 um between their bounding boxes. This clears NWell of another net (1.8 um, NW.b1) and TopMetal1 (1.64 um).
- A routing channel lies 2 um below the row, with one horizontal Metal4 track a net (0.2 um wide at a 0.41 um pitch). Ports come first in their given order, then the inner nets. A track runs from its leftmost to its rightmost riser and is at least 1 um long.
- Every part pin is reached by a riser straight down on the pin's own layer to its net's track, with the via stack needed there.
- Each port of the cell gets a pin over its whole track (Metal4 pin datatype and a text).
- `matched` may list groups of nets whose tracks are drawn over one span, the union of their own, so that the two halves of a differential net carry tracks of one length even where their risers stand at different places. A net with shield tracks cannot be matched (its tracks run the whole channel already).
- `tracks` may give the channel's order from the row down. A net named there more than once gets shield tracks: all its tracks run from a Metal3 strap 1 um left of the first part (which joins them with Via3) to the rightmost riser, and its risers land on its first track. mdac_comp uses this to give both halves of each differential net the same neighbours.

| Pin layer | Least riser width | Step onto the track |
|---|---|---|
| Metal1 | 0.21 um | Via1, Metal2 pad, Via2, Metal3 pad, Via3 |
| Metal2 | 0.2 um | Via2, Metal3 pad, Via3 |
| Metal3 | 0.2 um | Via3 |
| Metal5 | 0.2 um | Via4 |
| TopMetal1 | 1.64 um | TopVia1, 0.62 um Metal5 pad, Via4 |

A riser is as wide as its pin, or as wide as the table asks when the pin is narrower. Metal2 and Metal3 pads are 0.2 um by 0.8 um, which meets Mn.d.

Every primitive must keep one rule, which compose checks rather than trusts. The area straight below a pin, down to the part's bottom edge, holds no shape of another net on the pin's layer, and none within the layer's spacing of the way down. Shapes that touch the pin count as its net. The spacing is 0.21 um (Metal2, Metal3 and Metal5), 0.18 um (Metal1) or 1.64 um (TopMetal1), and the wide-line spacing (0.24 um, 0.22 um on Metal1) where the riser or the other shape is wider than 0.39 um (0.3 um on Metal1). The parallel run length of the wide-line rules is not considered, so the check is stricter than the kit there. When a port has several pins, the lowest one that passes is used. MOS blocks keep the rule because their port straps are the leftmost Metal3 lines, and caparray keeps it with its pins at the bottom edge. Below the parts, risers and landing pads of different nets on one layer must also keep the layer's spacing, since each part only answers for its own pin layer.

The netlist holds the parts' subcircuits, each name once, followed by the cell's subcircuit with one line a part (the instance name prefixed X, the nets in the part's port order and the part's name).

compose refuses, naming the parameter:

- a kit other than sg13g2 (kit) or a name that is not letters, digits and underscores (name);
- an empty part list, an instance name used twice, a part that is not a primitive, a part with the cell's own name, a part with no shapes or with no pin for one of its ports, or two parts that define different subcircuits under one name (parts);
- connections that name a pin the part does not have, leave one of its ports unconnected, or use a net that is not letters, digits and underscores (connections);
- a net that only one pin touches and that is no port, because its wire would float (connections);
- an empty port list, a port given twice, or a port that no part connects (ports);
- a track order that is not a list of nets, names a net the cell does not have, or leaves a net without a track (tracks);
- a matched group of fewer than two nets, a net of no part, a net in two groups or a net with shield tracks (matched);
- a part pin that cannot be reached straight down, a pin on Metal4 (its riser would cross the other tracks), and risers or pads of different nets that come too close below the parts (parts);
- a part netlist with a line outside a subcircuit, an unclosed subcircuit, or no subcircuit of the part's name and ports (parts).

Because a composed cell has its pins on Metal4, it cannot itself be a part of another composition.

### Two rows

A cell drawn in two dimensions puts a second row of parts under the channel, so that the channel serves both rows.

- The lower row is laid out left to right with 3 um between bounding boxes, as the upper one, with its top edges 2 um under the lowest track and its middle on the middle of the upper row. A row that is symmetric in itself therefore stands on the same vertical axis as the other.
- Each pin of a lower part is reached by a riser straight up on its own layer, from the highest pin of the port whose way up to the part's top edge is clear, to the last track of its net. Risers from above land on the first track of their net. A net with shield tracks thus joins the upper row on its top track and the lower row on its bottom track.
- Risers and pads of different nets on one layer are compared where they run side by side in both directions. A riser from above that runs down past the track of a riser from below at the same place is refused, so the track order must put the nets that only the upper row uses at the top, those of both rows in the middle and those of the lower row alone at the bottom. A riser's length is then the distance from its row to its track, and the nets that both rows use should stand where the two lengths are shortest.
- compose also refuses a `below` that is not a list, and a pin of a lower part that cannot be reached straight up (parts).

`mirrored(name, part, about="vertical")` returns a copy of a primitive mirrored about a vertical axis (left and right exchanged) or, with `about="horizontal"`, turned over top to bottom, as a cell of its own with the same ports. Its netlist is the part's own with a subcircuit of the new name that instantiates it. The second half of a symmetric floorplan is the first half mirrored and joined to the other side's nets, so both halves are one drawing. A part turned over top to bottom brings pins that were reached from below to its top, for a lower row. mirrored refuses a name that is not letters, digits and underscores or that is the part's own (name), a part that is not a primitive or has no shapes (part), and an axis other than the two (about).

## Stack

`stack(name, parts, ports, spines=None, gap=2000)` places MOS primitives (mirrors, pairs, blocks, switches) one above another and wires them beside themselves, so that nets between the parts never reach a composition's channel. It takes parts and connections as compose does.

- The parts stand bottom to top in the given order with their left edges aligned and gap (2 um by default, which clears NWell of another net) between their bounding boxes. A gap down to 1 um is allowed where every well of the stack is on one net.
- Every net gets a vertical Metal3 spine left of the parts, 0.6 um from the leftmost part and at a 0.41 um pitch outwards. Each port strap of each part grows along its own line to a height of its own, at least a pitch from the part's other jogs, and a Metal4 jog runs from there to the net's spine.
- spines may give the order from the parts outwards. A net named more than once gets shield spines, which run the height of the stack and join below the lowest part on a Metal4 bar of their own. mdac_comp uses it to stand each half of its latch nodes and top plates between VSS shields.
- Only the ports get pins, on their spines, so a stack can stand in a composition. Nets that only its parts share stay inside.

stack refuses, naming the parameter, what compose refuses about names, parts, connections and ports, and besides:

- a part that draws on Metal4, Metal5 or TopMetal1 (a capacitor array or a composition), or has a port with no Metal3 pin (parts);
- a part too short for the jogs of all its ports, or a strap that cannot grow to its jog without coming within 0.21 um of Metal3 of another net (parts);
- a spine order that is not a list of nets, names a net the cell does not have or leaves one out (spines);
- a gap under 1 um or off the grid (gap).

## Reference cells

`loupgen build` writes build/gds/NAME.gds and build/spice/NAME.spice for each reference cell.

| Cell | Devices | Pattern | Ports | Area |
|---|---|---|---|---|
| lg_mirror_n | NMOS 1:2, 2 um / 1 um fingers, 2 input and 4 output fingers | OUT IN OUT | IN OUT VSS | 90.0 um2 |
| lg_mirror_p | PMOS 1:1 cascoded, 2 um / 1 um fingers, 4 input and 4 output fingers in each row | IN OUT OUT IN | IN OUT VB VDD | 242.9 um2 |
| lg_pair_n | NMOS pair, 2 um / 1 um fingers, 8 a half | ABAB BABA | G1 G2 D1 D2 S VSS | 230.9 um2 |
| lg_pair_p | PMOS pair in its own well tied to S, 2 um / 0.5 um fingers, 8 a half | AABB over BBAA | G1 G2 D1 D2 S | 224.2 um2 |
| lg_caps | cap_cmim, four groups (cs_p, cf_p, cs_n, cf_n) of four 9.08 um units, 20 dummies | 6 x 6 units, P N N P columns | TOP_P TOP_N CS_P CF_P CS_N CF_N VSS | 6831 um2 |
| lg_resistor | rppd 1:2, A of two and B of four 0.5 um / 6 um segments in series | dummy, B A B B A B, dummy | A1 A2 B1 B2 VSS | 322.5 um2 |
| lg_switch | NMOS switch, 2 um / 0.13 um fingers, 4 fingers | dummy, 4 fingers, dummy | A B G VSS | 40.7 um2 |
| lg_tgate | transmission gate, 2 um / 0.13 um fingers, 2 NMOS and 4 PMOS fingers (4 um / 8 um) | NMOS switch under PMOS switch, a dummy at both ends of each | A B GN GP VDD VSS | 150.0 um2 |
| lg_block | PMOS block, 2 um / 0.13 um fingers, MA (OUTA IN VDD) 2 fingers, MB (OUTB OUTA VDD) 3, MC (VDD IN OUTB) 1 | one segment a device, a dummy at both ends of each | OUTA IN OUTB VDD | 86.7 um2 |
| lg_rows | an NMOS pair (2 um / 0.5 um, 4 a half) between two NMOS reset switches (1 um / 0.13 um, 2 fingers), the left one mirrored, under the channel, and an NMOS 1:1 tail mirror and a two-group array of the pair's loads (2 units of 5 um a group) over it | tail and array above, switches and pair below | INP INN OUT1 OUT2 BIAS RST PH B1 B2 VSS | 3800.9 um2 |
| lg_stack | a five-transistor amplifier: an NMOS 1:1 tail mirror (2 um / 1 um, 4 fingers each), an NMOS pair (2 um / 0.5 um, 4 a half) and a PMOS 1:1 load mirror (2 um / 1 um, 4 fingers each) | tail, pair, load from the bottom up | INP INN OUT BIAS VDD VSS | 529.0 um2 |
| lg_compose | an NMOS 1:1 mirror (2 um / 1 um, 4 fingers each) feeding the common source of an NMOS pair (2 um / 1 um, 4 a half), and an array of two groups of two 5 um units whose top plates are the pair's gates | mirror, pair, array in one row | IN1 IN2 OUT1 OUT2 BIAS B1 B2 VSS | 4065 um2 |

In lg_compose the mirror's input is BIAS and its output is the pair's common source (TAIL, an inner net). The array's top plates TOP1 and TOP2 are IN1 and IN2, its bottom plates are B1 and B2, and the pair's drains are OUT1 and OUT2.

They are signed off by signoff/loupgen.toml, once for each pair (variants loupgen-n and loupgen-p), because a sigma row takes exactly one offset a sample. Both variants run DRC with the kit's KLayout deck and LVS and extraction with Magic and netgen on every reference cell. The switch, block, composition and stack cells have no bench and are signed off on DRC, LVS and extraction. lg_tgate has a bench, but its figure gates nothing (see Transmission gate under Results). The benches simulate the extracted netlists with wire resistance and capacitance (parasitics = "rc").

## Benches

- mirror: 20 uA into each mirror, with the output held at the input's voltage by a voltage-controlled source, so that the figure is the ratio error of the drawn devices and their wiring rather than the output conductance. The cascode gate of lg_mirror_p is biased by a bench PMOS of one input finger at 20 uA. The bench prints ratio_error_pct as a magnitude for each mirror. It then moves each output 0.3 V away from its input and prints ratio_error_offset_pct in the same way (see Mirror output conductance below).
- pair_n and pair_p: a 40 uA ideal tail, drains held by voltage sources (0.4 V below VDD for NMOS, 0.3 V for PMOS), input common mode 0.7 V (NMOS) and 0.45 V (PMOS). A DC sweep of the differential input over +-30 mV in 20 uV steps finds where the drain currents balance. The measure accepts only a crossing with the slope of a correctly wired pair, so a pair with its drains exchanged voids the run. The offset is printed with its sign, because the sigma row needs the signed spread.
- caps: four copies of lg_caps, each with one group's bottom plate driven by 1 V of AC at 1 MHz and every other port at AC ground, plates biased at VDD/2 and dummies at ground. The current into the group's top plate gives its capacitance, wiring included. The bench prints the four group capacitances, the mean unit, and group_error_pct, the largest minus the least group over their mean.
- resistor: lg_resistor with 10 uA driven through each group from port 1 to port 2, which sits at VDD/2. The bench prints ratio_error_pct, the error of B against twice A, as a magnitude.
- tgate: lg_tgate with A and B held 5 mV either side of VDD/2, GN at VDD and GP at VSS. ron_kohm is the 10 mV between them over the current into A. A second copy with GN at VSS and GP at VDD must carry less than 1 % of that current, and the current out of B must match the current into A to within 1 %, or the bench prints no figure. An open cell, a cell with its gates swapped and one that leaks from A or B to another port would otherwise still give a finite resistance.

The measurements in these decks have their own tests (tests/test_benches.py, tests/test_resistor.py for resistor and tests/test_tgate.py for tgate), which run them in ngspice on stand-in cells of known ratio, offset and resistance.

## Results

From the CI script on a clean clone of commit 28850df (`bash .ci/run`, signoff 1.6c, runs loupgen-n and loupgen-p), extracted layouts, repeated unchanged at commits ba7d035 and b3d384a.

| Figure | Cell | tt | slow_hot | fast_cold | Limit |
|---|---|---|---|---|---|
| ratio error (%) | lg_mirror_n | 0.101 | 0.076 | 0.124 | at most 1 |
| ratio error (%) | lg_mirror_p | 0.048 | 0.042 | 0.055 | at most 1 |
| offset without mismatch (mV) | lg_pair_n | -0.026 | -0.027 | -0.025 | at most 0.5 |
| offset without mismatch (mV) | lg_pair_p | -0.00009 | -0.00009 | -0.00009 | at most 0.5 |
| offset sigma, 40 samples (mV) | lg_pair_n | 1.26 | | | at most 2 (stretch) |
| offset sigma, 40 samples (mV) | lg_pair_p | 1.08 | | | at most 2 (stretch) |

DRC and LVS pass on all eight cells in the run at b3d384a.

The pairs were redrawn with the shielded track order (see Track order), which made them larger (areas above) and left their offsets as they were. The CI script on a clean clone of commit feec693 gave -0.026 / -0.027 / -0.025 mV for lg_pair_n and 0.00008 / 0.00008 / 0.00009 mV for lg_pair_p at tt / slow_hot / fast_cold, and sigmas of 40 samples of 1.34 mV and 1.04 mV. The mirror and array figures of that run are those above. In the same run lg_stack passed DRC, LVS (12 devices and 6 ports match) and extraction (77.6 fF of wiring), and `loupgen check` judged its mirrors and pair with no violation.

The capacitor group error with the pin access comes from the CI script on a clean clone of commit b3d384a (`bash .ci/run`, signoff 1.6c, both variants gave the same figures), which signed off both variants (SIGNOFF PASS) with DRC, LVS and extraction passing on all eight cells. The figures before the pin access come from the same script on a clean clone of commit ba7d035, and a run at commit c016fb9 gave them again.

| Figure | tt | slow_hot | fast_cold | Limit |
|---|---|---|---|---|
| cap_group_error (%) | 0.033 | 0.030 | 0.037 | at most 0.1 |
| cap_group_error before the pin access (%) | 0.031 | 0.028 | 0.034 | |
| group capacitance at tt (fF) | 509.67 to 509.84 | | | |
| unit with its wiring at tt (fF) | 127.44 | | | |

By hand, a 9.08 um unit is 1.5 fF/um2 x 82.45 um2 + 0.04 fF/um x 36.32 um = 125.12 fF. The caps bench on the drawn netlist gives exactly that (caps bench tests), and the extracted unit is 2.3 fF (1.8%) larger because of the Metal5 bands and Metal4 lines under the TopMetal1 straps. The groups differ mostly between the two top plates (the P groups read 0.12 fF a group less), because the outer P columns have the VSS dummy column beside them and the inner N columns have each other. The crossings of the pin access add 0.002 to 0.003 percentage points to the error, because the lowest group (cf_p) sits on a middle bus and the highest (cf_n) on the lowest bus.

In the same run lg_compose passed DRC, LVS (24 devices and 8 ports match) and extraction (122.2 fF of wiring). `loupgen check build/gds/lg_compose.gds` judged its mirror, pair and array with no violation, with 0.00% worst centroid error in the pair and in the array.

The remaining mirror error and the lg_pair_n offset come from wire resistance, since both fall to a few ppm with capacitance-only extraction. The common-source track of a one-row pair is fed from the strap on the left, so the A and B units see slightly different source resistance. The cross pattern of lg_pair_p balances this in both directions.

### Block and switch

The switch and block cells come from `signoff run signoff/loupgen.toml -D pair=n` (signoff 1.6c), run in a working tree based on commit c016fb9, which ended in SIGNOFF PASS. The CI script on a clean clone of commit b3d384a passed them again in both variants, with the same device and port counts. They have no bench, so only the drawn checks judge them.

| Cell | DRC | LVS | Extraction |
|---|---|---|---|
| lg_switch | no violation | 3 devices and 4 ports match | 6.0 fF and 50 resistors of wiring |
| lg_block | no violation | 9 devices and 4 ports match | 12.5 fF and 72 resistors of wiring |

The reference cells do not cover a switch without dummies, so DRC, LVS and extraction were also run once with signoff on cells that are not kept in the repository: a 4-finger NMOS and a 3-finger PMOS switch without dummies (2 um / 0.13 um), a one-finger PMOS switch of 0.3 um / 0.13 um, and an NMOS block of 0.5 um / 0.5 um fingers with four devices of 1, 1, 2 and 5 fingers, one of them diode-connected and one with its gate on VDD. All four passed. Without dummies the 4-finger NMOS switch takes 34.0 um2 against the 40.7 um2 of lg_switch.

### Transmission gate

lg_tgate is sized as the 4 um / 8 um gate of the stage's switch table, so its figures can be compared with the one measured there. The figures below come from `signoff run signoff/loupgen.toml -D pair=n` and `-D pair=p` (signoff 1.6c) in the CI run of commit ea64044 (.ci/run on a clean clone). Both ended in SIGNOFF PASS and gave the same figures for lg_tgate.

| Check | Result |
|---|---|
| DRC | no violation |
| LVS | 6 devices and 6 ports match |
| Extraction | 16.68 fF and 52 resistors of wiring |

| Figure | tt | slow_hot | fast_cold | Limit |
|---|---|---|---|---|
| on-resistance at VDD/2 (kohm) | 1.21 | 2.58 | 0.572 | none (stretch) |

The stage has no on-resistance limit for its reset switches yet, so the figure has a stretch row of our own without a limit in signoff/loupgen.toml (tgate_on_resistance). It is printed on the console, noted in the report and written to spec/values.csv, and it gates nothing. A bench run that prints no figure leaves the row not measured: `signoff sim ... --schematic` on a netlist of lg_tgate with the PMOS gate moved to GN reported "1 of 1 runs gave no value".

As a second simulation, the kit's devices of lg_tgate were run on their own at mid-rail (deck tests/cases/tgate_devices.sp, ngspice-45, mos_tt, 27 C, 1.2 V, run by the tgate tests). The NMOS (2 fingers) gives 2.346 kohm and the PMOS (4 fingers) 2.349 kohm, so their parallel is 1.174 kohm, exactly what the bench gives on the drawn netlist. The extracted 1.21 kohm is 3.2 % higher, which is the wiring.

The switch table's figure is for ss, -40 C and 1.08 V, which is no corner of the library. `signoff sim` with a configuration that includes signoff/loupgen.toml and adds that corner (kept in build/ only, not in the repository) gave 24.38 kohm on the extracted layout at VDD/2 = 0.54 V. The same devices deck with mos_ss at -40 C and 1.08 V gave 40.5 kohm (NMOS) and 61.0 kohm (PMOS), a parallel of 24.34 kohm. That is at the upper end of the 19 to 24 kohm in the switch table at 0.55 V. At this corner the NMOS carries 60 % of the current, while at tt the two devices carry equal shares.

### Mirror output conductance

In its second operating point the mirror bench holds the output of lg_mirror_n 0.3 V above its input and that of lg_mirror_p 0.3 V below, so that the output devices stay in saturation. The figure (ratio_error_offset_pct) has no limit and no spec row. `signoff sim` prints it on the console and in each run's log, but does not write it to spec/values.csv, which holds spec rows only.

The figure shows how much output conductance each cell has. The plain NMOS mirror gains about 10 % of its 40 uA for 0.3 V, an output resistance of about 75 kohm. The cascoded PMOS mirror gains 0.235 % of its 20 uA at tt, an output resistance of about 6 Mohm and about 40 times less change than the NMOS mirror. The held lg_mirror_p error is negative (-0.048 % at tt in a hand rerun of the same deck with signed prints), so the change for that cell is the sum of its two magnitudes in the table.

The figures below come from `signoff sim signoff/loupgen.toml mirror --corner CORNER -D pair=p` (signoff 1.6c), run once at each of tt, slow_hot and fast_cold on the extracted layouts with parasitics = "rc", in a working tree at commit 86ba8ee. They are ratio errors in %, as magnitudes.

| Cell | Output | tt | slow_hot | fast_cold |
|---|---|---|---|---|
| lg_mirror_n | held at the input | 0.101 | 0.076 | 0.124 |
| lg_mirror_n | 0.3 V above the input | 10.2 | 8.40 | 11.9 |
| lg_mirror_p | held at the input | 0.048 | 0.042 | 0.055 |
| lg_mirror_p | 0.3 V below the input | 0.187 | 0.198 | 0.215 |

As a hand estimate, one kit NMOS finger (2 um / 1 um) at the mirror's 10 uA a finger has gds/id = 0.38 /V at Vds = Vgs in ngspice-45 (mos_tt, 27 C, deck tests/cases/nmos_output_conductance.sp, run by the bench tests), which predicts 11.5 % for 0.3 V against the 10.2 % measured at tt.

### Resistor

`resistor` draws matched rppd resistors as one row of segments w by l, every segment between two GatPoly heads with one contact row, in a ptap ring whose net VSS is also the bulk of every segment. A dummy segment of the same size stands at each end of the row, both heads strapped to the ring. The row is mirror-symmetric (pattern abba), so every group has its centroid at the middle, and at most one group may have an odd segment count. A group's segments are joined in series (turning at alternate heads) or in parallel on Metal2 tracks above and below the row, with two vias at every joint. Each port (the group's name with 1 and 2) drops on a 1 um Metal3 riser right of the row to a pin below the ring. The netlist has one `rppd w=... l=... m=1 b=0` a segment with VSS as its bulk, so netgen merges the series segments by adding l, as it does in the layout.

The reference cell lg_resistor holds A of two and B of four segments of 0.5 um by 6 um in series (row B A B B A B between the dummies). Its bench drives 10 uA through each from port 1 to port 2, which sits at mid-supply, and prints the ratio error of B to 2A as a magnitude. Figures are from `signoff run signoff/loupgen.toml -D pair=n` and `-D pair=p` (signoff 1.6c, both SIGNOFF PASS, identical figures) in the CI run of commit ea64044 (.ci/run on a clean clone).

| Figure | tt | slow_hot | fast_cold |
|---|---|---|---|
| A (ohm) | 6429 | 7153 | 5782 |
| B (ohm) | 12849 | 14297 | 11556 |
| one segment, A / 2 (ohm) | 3214 | 3576 | 2891 |
| ratio error B / 2A (%) | 0.062 | 0.056 | 0.069 |

The ratio error comes from the port wiring, which is the same for A and B rather than twice as much for B. Single vias and 0.3 um risers gave 0.22 % in a development run. By hand, one segment at tt is 260 ohm/sq times 6 um over 0.512 um (w grows by 6 nm in the kit's subcircuit and by its model card's xw of 6 nm) plus 70 ohm at each end, 3187 ohm. The extracted segment reads 0.9 % higher because of the contact and vias at each head.

## Using the library

The primitives are plain Python functions in loupgen.primitives, each returning a Primitive: its drawing (a klayout.db layout with one top cell), its ports and its netlist. `Primitive.write(gds, spice)` writes both views, given as str or Path, and writes both or neither. The example below stacks a tail mirror under a pair, and a test runs it as written here.

```python
from loupgen.primitives import diffpair, mirror, stack

tail = mirror("ex_tail", "nmos", w=2000, l=1000, fingers=4)
pair = diffpair("ex_pair", "nmos", w=2000, l=500, fingers=4)
parts = [
    ("TAIL", tail, {"IN": "BIAS", "OUT": "TAIL", "VSS": "VSS"}),
    ("PAIR", pair, {"G1": "INP", "G2": "INN", "D1": "OUTN", "D2": "OUTP", "S": "TAIL", "VSS": "VSS"}),
]
amplifier = stack("ex_amp", parts, ["INP", "INN", "OUTP", "OUTN", "BIAS", "VSS"])
amplifier.write("example/ex_amp.gds", "example/ex_amp.spice")
```

From the command line, `loupgen build --out DIR` writes the reference cells to DIR/gds and DIR/spice. `loupgen build --from MODULE --out DIR [CELL ...]` builds the cells of a design module instead. The module is imported from the working directory (so `loupgen build --from mdac.layout` works from the project root), and it must hold CELLS, a dict from each cell name to a function that takes no argument and returns the Primitive (mdac/layout.py is one). `loupgen check GDS...` runs the matching check. Every refusal is one line on stderr with exit status 2.

A capacitor array grows in height only. Each top plate takes two columns, so an array of one top plate is two columns wide and one of two top plates four, whatever its unit count. The matching check grows with the number of units: a two-plate array of 4096 units took 0.9 s to check and one of 16384 units 4.5 s (drawn and checked once each with klayout.db in the working tree of commit e279b4f).

## Matching check

`loupgen check GDS...` reads layouts with klayout.db and judges every cell whose shapes carry a loupgen marker, flattened with its subcells and once however often it is placed. Connectivity and devices are extracted with klayout.db's LayoutToNetlist, with the MIM layers joined as the kit's LVS deck joins them. Nothing is taken from the generator except the marker, so a missing ring or dummy is found in the layout itself.

| Rule | Applies to | Fails when |
|---|---|---|
| guard ring | every MOS device of a mirror or pair, every segment of a resistor | the gate or segment is not inside the hole of a closed ptap ring (NMOS, rppd) or ntap ring (PMOS) |
| dummy | every active unit of an array | there is no unit of the same size one pitch away on each of its four sides |
| array centroid | every group of an array (top net, bottom net) | its centroid is more than 1% of the pitch from the centre of the active units, in x or y |
| pair centroid | the two halves of a pair (active devices by gate net) | their centroids are more than 1% of the finger pitch apart, or there are not exactly two halves |
| dummy | every active segment of a resistor | there is no segment of the same size one pitch away on each side along the row |
| resistor centroid | every group of a resistor (segments joined through their heads' nets) | its centroid is more than 1% of the segment pitch from the centroid of all active segments, or the segments do not stand in a row |

A unit whose two plates are on one net is a dummy, and so is a resistor segment whose two heads are on one net. Resistor groups are found by the nets that join their segments, so two resistors of a composed cell that share a net would be judged as one group. Each violation is printed as CELL: RULE: message at (x, y) um, with the worst centroid figure of each array and pair. The exit status is 0 only when at least one group was judged and nothing failed, 1 for violations, and 2 for a file that cannot be judged (missing, not GDS, cut short, no marked cell, an unknown marker, a marked cell with no devices or units).

CI runs it on the matched reference cells (`make check`), and signoff/loupgen.toml plants two faults that it must catch: guard_ring_removed (MOS blocks drawn without their ring, checked on lg_pair_n, must print "guard ring") and dummies_removed (the array drawn without its dummy ring, checked on lg_caps, must print "dummy"). Both were caught in the sign-off runs above.

## Build time

`make benchmark` builds the reference cells that hold MOS devices (all but lg_caps) with loupgen and, in the same run, places the same MOS fingers (134, dummies included, counted through the parts of lg_compose and lg_stack) as kit PCells in `klayout -zz`, three times each. The capacitor units of lg_compose are drawn by loupgen only. In the run at commit 35423da on this 8-core machine, loupgen took 0.249 s of wall time against 2.115 s for the PCell script (ratio 0.12), most of which is KLayout's start-up with the kit. The drawing alone took 49 ms against 15 ms (ratio 3.4), and loupgen's drawing includes the guard rings, routing and capacitors that the PCell script does not draw. `scripts/benchmark_build.py --repeats 1` is the short form that the tests run.
