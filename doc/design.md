# RombicCells design notes

## Transistor rows

Every matched primitive is drawn by one row engine (`rombic/row.py`). A pattern string names one gate per letter, for example `DABBAD` for a common-centroid pair or `DAABBAABBD` for an interdigitated one. The two devices of a row share their source, so a change of device along the row falls on a source column and two fingers of one device meet on their drain. Sources take every other diffusion column, the even ones where that works and otherwise the odd ones, so a run of one device between two changes must hold an even number of fingers. This is why the interdigitated pair alternates in runs of two fingers (`AABB`), why `ABAB` is refused, and why a 1:4 mirror can be drawn as `BBBBAABBBB`. Letters whose gates are on one net share one gate bus, as the reference and output of a mirror do. End dummies (`D`) have their gate on the rail and both diffusions on the net of the column they share, which makes them shorted dummies in the layout and in the netlist alike.

The row is drawn bottom to top as follows.

| Level | Layer | Contents |
|---|---|---|
| substrate tap | psd or nsd, locali, metal1 | the rail (VSS for NMOS, VDD for PMOS), with the dummy gates tied down to it on locali |
| dummy pads | poly, locali | one poly pad per run of end dummies, with a contact per dummy |
| lower gate bus | poly, locali, metal1 | gates of the second device, brought out on a metal1 strip, or in a mirrored row on locali to a metal1 pad past the row end |
| diffusion | ndiff or pdiff, locali, metal1 | one contact column between every two gates, each with a metal1 strap |
| upper gate bus | poly, locali | gates of the first device, brought out on locali to a metal1 pad past the row end |
| tracks | metal2 | one track per source or drain net, joined to its straps by via1 |

In the code, `draw_row` is this recipe as a list of named steps over `rombic/rules.py`: the row's frame (column centres, gate edges and the levels of the table), diffusion and gates, the upper and lower gate bus, the tap, the dummy gates, the gate implants, the source and drain columns, the tracks and the well. Each step is a short function of its own.

A mirrored row (`draw_row(..., mirrored=True)`) brings both gate buses out the same way, each on a locali strip from the first device finger to a metal1 pad past the right end, and stretches both drain tracks to one length. The common-centroid pair uses it for its `AABBBBAA` unit (see Pair cells). With `gate_exits=OPPOSITE` the lower bus leaves past the left end instead, as the upper bus reflected about the middle of the row.

Every finger's junctions come from the same frame. A diffusion column is a rectangle W high and as wide as the gap between its gates (0.28 um) or, at an end of the row, from the gate to the diffusion's edge (0.285 um). Its area and its whole perimeter, gate edges included, go to the fingers on either side, half each for an inner column and whole for an end one. That is how Magic's extraction shares them, so the schematic carries the junctions that the layout has. `tests/test_junctions.py` compares every non-dummy finger of `common_centroid_pair_1` with Magic's `ext2spice` output and finds them equal. Magic gives a dummy whose drain and source are one net a different split, so dummies are left out of that comparison, while the per-net totals of ours equal the drawn diffusion area.

The contacted poly pitch is L + 0.28 um (licon.1 and twice licon.11). PMOS rows sit in one n-well that encloses the diffusion and the n-tap by 0.18 um. Each template (`pair.spice.j2` and the others, through the shared `devices.spice.j2` macro) writes one kit device per drawn finger from the engine's own finger list, so the schematic cannot drift from the layout, and no subcircuit of ours carries a multiplier.

## Pair cells

| Cell | Device | W per finger (um) | L (um) | Fingers per device | Design current per half (uA) |
|---|---|---|---|---|---|
| interdigitated_pair_1 | nfet_01v8 | 4 | 1 | 8 | 40 |
| interdigitated_pair_2 | nfet_01v8_lvt | 0.5 | 0.15 | 2 | 5 |
| interdigitated_pair_3 | pfet_01v8 | 2 | 0.5 | 6 (m = 3) | 20 |
| common_centroid_pair_1 | nfet_01v8 | 5 | 1 | 8 | 50 |
| common_centroid_pair_2 | nfet_01v8 | 1 | 0.15 | 2 | 10 |
| common_centroid_pair_3 | nfet_01v8_lvt | 2 | 0.5 | 4 (m = 2) | 20 |
| common_centroid_pair_4 | pfet_01v8_lvt | 2.6 | 0.5 | 8, `AABBBBAA` units | 40 |
| common_centroid_pair_5 | pfet_01v8_lvt | 5.15 | 1 | 16, `AABBBBAA` units in two rows | 80 |
| common_centroid_pair_6 | nfet_01v8 | 3 | 1 | 4, one `AABBBBAA` unit, gates leaving at opposite ends | 20 |

The first set of each kind is close to the OTA's input pair. The pair bench (`benches/pair.sp`, written by `benches/pair.py`) holds each cell's source at AC ground, sets the tail to twice the design current and drives both gates with the same signal, so each drain's AC current is the gm of its half. Its arithmetic was checked on schematic pairs whose halves differ only in finger count (10 and 11), where the hand value is 1 / 10.5 = 9.524 % in either order (`tests/test_pair_bench.py`).

The common-centroid pair repeats `ABBA` by default. Such a row ends on a drain, so in `DABBA...ABBAD` both end dummies and 7 of the 11 drain columns land on net A, and its gate leaves on the upper bus while B's runs along a metal1 strap. That is harmless in a library cell, but on a pair whose drains are a mirrored net pair (FP and FN in the OTA) it puts more capacitance on one side. The `AABBBBAA` unit ends on the common source column instead, so both drains own the same columns, the dummies sit on the source, and the row is drawn mirrored (four fingers of each device per unit, so `fingers` must be a multiple of four). `common_centroid_pair_4` signs the unit off in the library.

A common-centroid pair with `rows = 2` is drawn in two stacked rows, each with half of the units and a dummy run at both ends. The `AABBBBAA` unit repeats unchanged in the upper row, so each row is mirror-symmetric by itself. Above `ABBA` units the upper row repeats `BAAB`, which puts B where A lies below, so the two devices share one centroid across the rows as well as along them, and each drain owns the same number of columns over both rows. Both rows are mirrored rows, and both put A's gate on the upper bus and A's drain on the lower drain track, even where the upper row starts with B (the engine's `order` argument). The upper row is drawn apart and set one metal1 space above the lower row's highest shape, as in a cascode stack. GA, DA, S, DB and GB each leave both rows at the same level of their row, on the track or on a via1 in the gate pad, and run out on metal2 to a metal1 riser of their own past the right end. Every riser is therefore one row pitch long. The risers stand in the order GA, DA, S, DB, GB, and each drain and each gate runs out as far as its twin's riser, so that both drains and both gates carry equal metal. A metal1 bar left of both rows ties the two tap rails, one n-well covers both rows of a PMOS pair, and the ports and their labels are those of a one-row pair, placed on the lower row. Units that do not split evenly between the rows and any other value of `rows` stop the build with the parameter named. The interdigitated pair is drawn in one row only.

`common_centroid_pair_5` is the OTA's new CMFB share in two rows. Its box is 26.27 x 18.66 um, where the same devices in one row take 44.725 x 9.26 um. In `signoff run signoff/primitives.toml --only drc,lvs` on the commit that added it, it has no DRC violation and its 36 devices and 6 ports match, and `signoff sim signoff/primitives.toml pair` reads a mismatch of 0.164 % at tt_room and at most 0.203 % (sf_cold) on its extracted netlist. The centroid and symmetry checks read a two-row cell without any change, since both take every gate, column and gate-bus shape of the cell. In `make check-centroid` the set reads 0 um in both axes, with both devices at y = 7.275 um, halfway between the middles of its rows. The same devices in `ABBA` units over `BAAB` read 0 um too, and give 11 drain columns of 15.9135 um2 and 10.283 um2 of gate-bus metal on each side (`tests/test_pair_rows.py`). Within each row a strap to the DB track is still one track pitch longer than a strap to the DA track, as in a one-row pair.

A one-row pair of `AABBBBAA` units may bring its gates out at opposite ends (`gate_exits = "opposite"`; the default, `"right"`, brings both out past the right end). The upper bus, A's gate GA, leaves past the right end as before. The lower bus, B's gate GB, leaves past the left end, and its locali strip, contact and metal1 pad are those of the upper bus reflected in x about the middle of the row, so both strips have one length and width and the two pads stand at the same distance from the diffusion, at the heights of the upper and the lower bus. The tap and its rail run from the left pad to the right one, and the n-well of a PMOS pair follows them. The devices, drain tracks, netlist and ports are those of the same pair leaving right. An `ABBA` or interdigitated row is not mirrored, and a two-row pair joins its gates on risers past the right end, so the build stops on either with `gate_exits` named. `common_centroid_pair_6` signs the form off. Its box is 14.2 x 6.93 um, the pads' centres lie 6.9 um either side of the middle of its row, and in `signoff run signoff/primitives.toml` on the commit that added it it has no DRC violation, its 10 devices and 6 ports match, and the pair bench reads 0.216 % at tt_room and at most 0.258 % (ff_cold) on its extracted netlist. `make check-centroid` reads 0 um in both axes, and the symmetry check reads 2 drain columns of 1.680 um2 and 6.208 um2 of gate-bus metal on each side.

The OTA's input pair is drawn this way (`gate_exits = "opposite"` in its sizing entry), so that INP and INN reach the pair alike, GA at its right end and GB at its left, and neither has to pass over the other's gate fingers. `ota_pair` keeps its devices and netlist, and its box grows from 23.885 to 24.44 um wide.

`rombic/checks/symmetry.py` reads a pair's GDS with KLayout, traces the labelled nets through the contacts, and counts each drain's diffusion columns and the area of locali and metal1 on each gate net. It fails a cell whose two sides differ in any of them.

| Cell | Drain columns | Drain diffusion (um2) | Gate-bus locali and metal1 (um2) |
|---|---|---|---|
| `common_centroid_pair_1` (`ABBA`) | DA 7, DB 4 | 9.850, 5.600 | 3.878, 6.779 |
| `common_centroid_pair_4` (`AABBBBAA`) | 4, 4 | 2.912, 2.912 | 2.475, 2.475 |
| `common_centroid_pair_5` (`AABBBBAA`, two rows) | 8, 8 | 11.536, 11.536 | 10.283, 10.283 |
| `common_centroid_pair_6` (`AABBBBAA`, gates at opposite ends) | 2, 2 | 1.680, 1.680 | 6.208, 6.208 |

On the extracted netlists the worst mismatch is 0.495 % (interdigitated_pair_2 at ff_cold, `signoff run signoff/primitives.toml`). That cell has a single contact in each 0.5 um column, so each source column reaches the port through about 430 ohms. An operating point added to signoff's tt_room run of the pair bench shows the two halves of the extracted cell carrying 4.994 and 5.006 uA, and the source network that Magic's resistance extraction builds differs between them (one dummy's source node joins the port through 152 ohms, while the other dummy's two nodes join it through 233 and 433 ohms). `common_centroid_pair_4` reads 0.278 % at tt_room and 0.346 % at sf_cold in the same run on adcc1c1, more than the `ABBA` cells but within the 1 % row. We have not traced where its difference comes from.

## Current mirrors

A mirror is one row of the engine: the reference (`A`, diode-connected) in the middle and the output (`B`) split evenly on both sides of it, so the two centroids coincide along the row and the ratio is a count of equal fingers. Both devices have their gate on `IN`, so there is one gate bus, and `tie_gate_to_track` joins its pad to the metal2 track of the reference's drain (`IN`) with a via1, which makes the diode connection. The ports are `IN OUT S` and the rail. The ratio must be a whole number and the output's finger count (fingers times ratio) must be even; otherwise the build stops with a message naming the parameter and writes nothing.

| Cell | Device | W per finger (um) | L (um) | Reference fingers | Ratio | Pattern | Reference current (uA) |
|---|---|---|---|---|---|---|---|
| current_mirror_1 | nfet_01v8 | 2 | 2 | 2 | 1:4 | DBBBBAABBBBD | 10 |
| current_mirror_2 | pfet_01v8 | 4 | 1 | 2 | 1:2 | DBBAABBD | 20 |
| current_mirror_3 | nfet_01v8 | 1 | 0.5 | 2 | 1:1 | DBAABD | 5 |
| current_mirror_4 | pfet_01v8 | 2 | 2 | 2 (m = 2) | 1:2 | DBBAABBBBAABBD | 10 |

The first set has the long channel of the OTA's current sinks. The fourth repeats its unit twice (m = 2), so a repeated mirror goes through DRC, LVS and the bench like the others. The centroid check covers every mirror, with the two devices told apart by their drains (see Centroid check).

The mirror bench (`benches/mirror.sp`, written by `benches/mirror.py`) drives each cell's reference current into `IN` (out of it, for PMOS) and holds `OUT` at the voltage of `IN` through a unity-gain copy and a 0 V ammeter, so both sides see the same gate and drain voltages. It prints `ratio_error_pct = 100 |Iout / (ratio Iref) - 1|` once per cell. Its arithmetic was checked on a schematic mirror with ten reference fingers and 44 or 36 output fingers against the expected 40, where the hand value is 10 % in both directions (`tests/test_mirror_bench.py`).

In `signoff run signoff/primitives.toml` on the commit that added this section, on the extracted netlists, the errors are 0.033, 0.326 and 0.0034 % at tt_room for the three cells, and the worst is 0.373 % (current_mirror_2 at ff_cold) against the limit of 1 %. The PMOS cell is the worst at all three corners. Its extracted netlist from that run joins the source contact columns to the `S` port through resistances between 46 and 132 ohms, and at 10 uA a finger such differences are a few tenths of a millivolt of gate drive, the size of the error seen. This was read from the netlist and not simulated apart. current_mirror_4, added later, reads 0.073, 0.066 and 0.084 % at tt_room, ss_hot and ff_cold in the sign-off run of the commit that added it.

## Cascode stacks

A cascode stack is two rows of the engine, the lower device on the rail and the upper device above it, each with its own flavour, W, L and fingers. The upper row is drawn apart and placed one metal1 space above the lower row's highest shape. The middle node `MID` is the lower row's drain track and the upper row's source track, joined on metal2 past the right end of both rows. A metal1 bar left of both rows joins the two tap rails, and in PMOS stacks one n-well covers both rows. The ports are `D GU MID GL S` and the rail. Both devices must be of one type, or the build stops.

| Cell | Lower device, W/L (um), fingers | Upper device, W/L (um), fingers | Design current (uA) |
|---|---|---|---|
| cascode_stack_1 | nfet_01v8, 2/2, 4 | nfet_01v8, 2/0.5, 4 | 40 |
| cascode_stack_2 | pfet_01v8, 4/2, 4 | pfet_01v8, 4/0.5, 4 | 10 |
| cascode_stack_3 | nfet_01v8, 1/1, 2 | nfet_01v8_lvt, 1/0.5, 2 | 10 |
| cascode_stack_4 | nfet_01v8, 3/2, 2 (m = 2) | nfet_01v8, 3/1, 1 (m = 2) | 20 |

In a stack, m repeats both rows' units, so cascode_stack_4 is drawn with four lower and two upper fingers. Its two rows differ in finger count as well as in pitch, which no other stack has.

The PMOS set was first drawn with two upper fingers at 40 uA. In the bench at 1.62 V its servo then drove the upper gate to -0.11 V at tt_room and -0.17 V at ff_cold, below ground, which no bias circuit on the chip can give. With four upper fingers at 10 uA the gates of the PMOS set sit between 0.002 and 0.49 V at the three corners (schematic runs of the cascode bench with an operating point added, made while choosing the size).

The cascode bench (`benches/cascode.sp`, written by `benches/cascode.py`) runs two copies of each cell. In the first, an ideal source sets the design current into `D` with a 1 A AC drive, a slow servo on `GL` holds `D` 0.8 V from the rail and one on `GU` holds `MID` 0.4 V from the rail. Each servo reaches its gate through 1 GOhm with 1 F to ground, so both gates are at AC ground at 1 kHz and v(D) is the output resistance. In the second copy the upper device is off and its drain is joined to `MID`, so the lower device alone takes the same current and drive, with its gate servo holding `MID` at the first copy's middle voltage. The bench prints `rout_ratio = |v(D)| / |v(MID)|` at 1 kHz once per cell. It was compared with a second simulation on the schematic `cascode_stack_1` at tt_room, with both gates fixed at the bench's own operating-point values and each drain stepped by 20 mV: the stepped resistances give 77.98 against the bench's 77.88 (`tests/test_cascode_bench.py` holds them within 5 %).

In `signoff run signoff/primitives.toml` on the commit that added this section, on the extracted netlists, the ratios are 77.5, 110.5 and 76.3 at tt_room, and the least is 67.5 (cascode_stack_1 at ss_hot), against the stretch row's least of 10. cascode_stack_4, added later, reads 76.4, 63.6 and 94.1 at tt_room, ss_hot and ff_cold in the sign-off run of the commit that added it, so its 63.6 at ss_hot is now the least of the library.

At the corner sf_cold, added with the transmission gates, the four stacks read 90.2, 121.9, 85.1 and 93.6. There the servo of the PMOS set holds its upper gate at -0.066 V, below ground, in the extracted and in the schematic netlist alike, so the figure of `cascode_stack_2` at sf_cold is that of a bias no circuit on the chip can give. The stretch row is still met at that corner.

## Guard rings

A guard ring (`rombic/ring.py`) is a closed ring of tap with contacts, li and metal1 on all four sides, drawn around a box that is its inner edge. The bottom and top sides run the full width and the left and right sides sit between them; the contact bands stop a contact space short of the corners, so the arrays of the four sides never come closer than licon.2 and ct.2 allow. The ring is 0.41 um wide with one row of contacts and 0.77 um with two. A p-tap ring (`psd`) is tied to VSS; an n-well ring (`nsd`) is tied to VDD and sits in an n-well that covers the ring and all it encloses, 0.18 um past the tap.

A ring is given a box (width and height in um), a primitive cell to draw inside, or both. The enclosed cell keeps 0.34 um to the ring's inner edge on every side (the widest of difftap.3, difftap.9, li.3 and m1.2, `RING_CLEARANCE`). A given box is centred on the cell, and a box smaller than the cell and that clearance stops the build with both sizes in the message. A box with a side under 0.31 um, which cannot hold one contact between the corners, stops it too, and so do a width without a height, a ring inside a ring and an unknown cell. Where the enclosed cell's rail is the ring's net, a metal1 strip joins the rail to the ring's left side, and the cell keeps the enclosed cell's ports.

| Cell | Kind | Box (um) | Encloses | Contact rows |
|---|---|---|---|---|
| ptap_ring_1 | p-tap | 8 x 7 | current_mirror_3 | 1 |
| ptap_ring_2 | p-tap | fitted | current_mirror_1 | 1 |
| ptap_ring_3 | p-tap | fitted | cascode_stack_1 | 2 |
| nwell_ring_1 | n-well | 14 x 8 | interdigitated_pair_3 | 2 |
| nwell_ring_2 | n-well | fitted | current_mirror_2 | 1 |
| nwell_ring_3 | n-well | fitted | cascode_stack_2 | 1 |

Every set encloses a primitive. A ring around an empty box has no device, and the sign-off's lvs check fails such a cell: a 5 x 5 um bare p-tap ring, run through `signoff run ... --only lvs` while this section was written, failed with 'the schematic holds no device'. So the empty-box form is built only by the tests (`tests/test_primitives.py`). No bench measures the rings; the sign-off's spec check lists them as cells that no bench measured.

## Transmission gates

A transmission gate is two rows of the engine side by side, an nfet row on the left and a pfet row on the right, each with one device between the terminals `A` and `B`. Sources and drains alternate along each row, starting with `A` on the left, and every finger of a row is on one gate, `CK` for the nfet and `CKB` for the pfet. Each row has a dummy at both ends and sits in its own closed guard ring from `rombic/ring.py`: a p-tap ring on VSS around the nfet row and an n-tap ring on VDD, in n-well, around the pfet row. Each ring keeps `RING_CLEARANCE` to its row, and a metal1 strip joins the row's own tap rail to the ring's left side. The pfet row is drawn apart and set so that its ring's well stands difftap.11 (0.13 um) from the p-tap ring, and so that its metal2 tracks are level with the nfet row's. `A` and `B` then each run on one straight metal2 bar from track to track, over both rings, which are tap, li and metal1 only. The ports are `A B CK CKB VDD VSS`, labelled on the two bars, the two gate pads and the two rails.

The flavour, W, L and fingers are set per device, and m repeats both rows' fingers. The build checks every parameter of both rows, the type of each flavour and the tap reach of each W before it draws anything, and a bad one stops it with the device named (for example `pfet L = 0.3 um is under the 0.35 um that pfet_01v8_lvt needs`).

| Cell | nfet, W/L (um), fingers | pfet, W/L (um), fingers | Area (um2) |
|---|---|---|---|
| transmission_gate_1 | nfet_01v8, 2/0.15, 2 | pfet_01v8, 4/0.15, 2 | 86.8 |
| transmission_gate_2 | nfet_01v8, 4/0.15, 4 (m = 2) | pfet_01v8, 5/0.15, 4 (m = 2) | 150.2 |
| transmission_gate_3 | nfet_01v8_lvt, 2.5/0.15, 4 | pfet_01v8_lvt, 5/0.35, 6 | 139.9 |

The third set is the switch for the OTA's inputs and summing nodes (design review, finding 8). Its pfet has the shortest length the kit bins for pfet_01v8_lvt, and 30 um of it keeps the on-resistance under 1 kOhm with the switch node at 1.05 V at sf, -40 C and 1.62 V, where the regular nfet is off and the regular pfet is in weak inversion. The sizes were chosen from schematic runs of single fingers at that corner, where 1 um of pfet_01v8_lvt at L = 0.35 um gave 14.8 kOhm and 1 um of pfet_01v8 at L = 0.15 um gave 171 kOhm.

The switch bench (`benches/switch.sp`, written by `benches/switch.py`) turns every transmission gate on, `CK` at VDD and `CKB` at 0, and stands one copy of it at each of four levels of the switch node: 0.2 V, VDD/2, 1.05 V (the OTA's input common mode) and VDD - 0.2 V. Ideal sources hold `A` 0.5 mV under the level and `B` 0.5 mV over it. The figure is 1 mV over the mean of the current out of `A` and the current into `B`, so the junction leakage of the two ends, nearly equal at nearly equal voltages, drops out. The bench prints `ron_0v2_ohm`, `ron_half_ohm`, `ron_1v05_ohm` and `ron_top_ohm` once per cell. Its arithmetic was checked with a plain resistor of 1234 ohms in place of one cell, and of 56.7 ohms in place of another, where every figure of that cell reads the resistor within a part in a million and no other cell's figure comes near it (`tests/test_switch_bench.py`).

The specification has no row for these figures, which characterise the cells. `signoff run` accepts the bench in `signoff/primitives.toml` but does not simulate it, with the note 'not run, as no row uses them: switch', and it lists the transmission gates among the cells that no bench measured. The figures therefore come from `signoff sim signoff/primitives.toml switch` on the extracted netlists, and `tests/test_switch_bench.py` holds the schematic cells to the design review's case.

`signoff/primitives.toml` adds the corner `sf_cold` (process sf, 1.62 V, -40 C, resistors and capacitors typical) to the three of the locked specification, because the design review's failing case for the switches lies there and `signoff sim` takes only the corners that the configuration names. Every row of the specification then holds at it too. In the sign-off run of that commit the worst pair mismatch there is 0.474 % (interdigitated_pair_2) and the worst mirror error 0.367 % (current_mirror_2), both under the worst of the other corners, and the cascode stacks read as the Cascode stacks section says. A timed `signoff run` under `taskset -c 0,1` took 39.6 s with the corner and 36.4 s without it. The table below is from `signoff sim signoff/primitives.toml switch` on the commit that added the corner, in ohms on the extracted netlists.

| Cell | Corner | 0.2 V | VDD/2 | 1.05 V | VDD - 0.2 V |
|---|---|---|---|---|---|
| transmission_gate_1 | sf_cold | 270 | 6727 | 24287 | 909 |
| transmission_gate_2 | sf_cold | 40.2 | 810 | 4981 | 188 |
| transmission_gate_3 | sf_cold | 106 | 417 | 488 | 224 |
| transmission_gate_1 | tt_room | 336 | 6474 | 2214 | 720 |
| transmission_gate_2 | tt_room | 47.2 | 790 | 452 | 151 |
| transmission_gate_3 | tt_room | 130 | 352 | 350 | 213 |

The low-threshold set reads 488 ohms at 1.05 V at sf_cold, and at most 488 ohms at any of the four corners and four levels. The regular sets show the review's case, 24.3 and 5.0 kOhm at 1.05 V at sf_cold against 2.2 kOhm and 452 ohms at tt_room. The extracted cells read 30 to 70 ohms above the schematic ones where the nfet carries the current (at 0.2 V, 336 against 269 ohms for the first set at tt_room), which is the resistance of the contact columns and straps that Magic's extraction adds in series.

## MIM capacitor arrays

A MIM array (`rombic/primitives/mim_array.py`) is a grid of square cap_mim_m3_1 units. Each column of units belongs to one group, and the string of column groups must read the same both ways (for example `BAB`), so every group's centroid falls on the middle of the array in both axes. A ring of dummy units surrounds the groups: a full dummy column on each side, and one dummy unit below and one above every group column. The units sit 1.48 um apart both ways, which keeps every capm 1.34 um from any metal3 that is not its own bottom plate (Magic's capm rule) and the grown bottom plates 1.2 um apart (capm.2b).

The bottom plates of a column are one metal3 strip, which runs down past the lower dummy to the group's metal4 bus below the array. The top plates are contacted by via3 over the capm, as in the kit's own units, and joined by one metal4 strap that runs up past the upper dummy to the group's metal3 bus above the array. The routing leaves each column through its end dummies, so the lower dummy has both plates on the column's bottom net and the upper dummy both on its top net. The outer dummy columns have both plates on `VSS`, through a metal4 bus below everything else. Each bus spans only the columns of its group, and buses cross strips and straps only on other layers. The ports are the top and bottom plate of each group, top first (`TA BA TB BB ...`), and `VSS`.

| Cell | Unit (um) | Rows | Columns | Units per group | Capacitance per group at tt (pF) |
|---|---|---|---|---|---|
| mim_array_1 | 7.75 | 2 | CADCBDDBCDAC | A 4, B 4, C 8, D 8 | 0.499, 0.499, 0.999, 0.999 |
| mim_array_2 | 5 | 2 | BAB | A 2, B 4 | 0.106, 0.212 |
| mim_array_3 | 3 | 1 | CBCACBC | A 1, B 2, C 4 | 0.020, 0.040, 0.079 |

The first set holds both sides of the first integrator: Cs+ (A) and Cs- (B) of about 0.5 pF and Ci+ (C) and Ci- (D) of about 1 pF, so Cs / Ci is 0.5. The capacitances in the table are the kit's model for the units alone. It gives 2 fF per square um over the side grown by 0.15 um (124.82 fF for a 7.75 um unit at tt), and the grown side is the same as 2 fF per square um of area and 0.15 fF per um of perimeter. The arrays are extracted with C only (`parasitics = "c"` for these cells in `signoff/primitives.toml`), because Magic's resistance extraction can fail on cells without MOS devices.

The capacitor bench (`benches/capacitor.sp`, written by `benches/capacitor.py`) measures each group in an instance of its own at 1 MHz. A 1 V AC source drives the group's top plate, the bottom plate returns to ground through a 0 V ammeter and every other port is grounded, so the ammeter reads the plate-to-plate capacitance with its routing and nothing of the plates' capacitance to other nets. Each group's capacitance over its unit count gives a per-unit value, and the bench prints `ratio_error_pct`, the largest of these over the least, less one, in percent. Its arithmetic is checked on plain capacitors (1 % with either group the larger, 0.49 and 0.51 % on both sides of the limit, other nets' capacitance not counted and a group's own routing counted) and on the schematic units against the kit's 124.82 fF (`tests/test_capacitor_bench.py`).

In `signoff run signoff/primitives.toml` on the commit that added the arrays, the ratio errors are 0.0090, 0.0000089 and 0.000024 % at tt_room, and the worst is 0.0102 % (mim_array_1 at ff_cold), against the limit of 0.5 %. The run on the merge that added the corner sf_cold reads the tt_room figures again there, since that corner keeps the capacitors typical. The routing of a column adds the same capacitance between its group's plates in every column (mostly the metal4 strap over the metal3 strip between units), so the ratio holds. The tt_room figures were compared with a hand calculation from the extracted netlists of `signoff extract signoff/primitives.toml mim_array_1 mim_array_2 mim_array_3`: each group's units at the kit's area and perimeter value plus the extracted capacitance between its two plates. For mim_array_1 that is 25.08 fF of routing on each 4-unit group, 50.16 fF on C and 50.26 fF on D, so D is 131.10 fF a unit against 131.09 fF, which gives 0.0089538 %, the bench's figure to five digits. The other two arrays agree to the same digits.

## Centroid check

A common-centroid row is only as good as its finger order, and R-C extraction cannot see a broken centroid, so we read the written layout back. `make check-centroid` (`rombic/checks/centroid.py`) opens each matched cell's GDS with KLayout's `klayout.db`, takes every gate as poly over diffusion, and follows each gate's poly through licon1, li1, mcon and the metals to the port label on it. The gates on one labelled net form one device, and the device's centroid is the area-weighted mean of its gate centroids, computed exactly. A gate on an unlabelled net, a net with two labels, a device with no gate and an unreadable GDS all fail the check.

The two devices of a mirror share the gate net `IN`, so there they are told apart by drain. The source and drain regions (diffusion less poly) are followed through licon1 to the metals in the same way, and each gate on the shared net belongs to the device whose drain lies beside it: `IN` for the reference and `OUT` for the output. A gate with both drains or neither beside it, an unlabelled or doubly labelled diffusion beside a shared gate, and two devices with the same gate and drain all fail the check with a message. Pairs are still told apart by gate.

The cells and their devices come from the generators. A primitive module names its matching kind (`MATCHING`), and the gate and drain nets are read from the row that the generator draws, so the check follows the layout's own source. Each kind has its own requirement on the difference of the two centroids.

| Kind | Along the row (x) | Across the row (y) |
|---|---|---|
| common centroid (pairs, mirrors and MIM arrays) | at most 0.215 um | at most 0.215 um |
| interdigitated | at most two gate pitches, measured in the layout | at most 0.215 um |

The 0.215 um is half the kit's smallest contacted poly pitch of 0.43 um (poly.1a, licon.1 and twice licon.11), which is tighter than half the pitch of any of our rows. The interdigitated pair is matched in one dimension only. Its runs of two fingers put the two centroids exactly two gate pitches apart along the row, so the check holds it to one row and to that spacing, and a longer run (AAAABBBB) fails.

The figures below are from the `make check-centroid` step of `.ci/run` on the commit that added this section, which checks the six pair cells after `make layouts`. All three common-centroid cells read 0 um in both axes, and the interdigitated cells read 2.56, 0.86 and 1.56 um in x (two pitches of 1.28, 0.43 and 0.78 um) and 0 um in y. The centroids of `common_centroid_pair_1` and `interdigitated_pair_1` are compared in `tests/test_centroid.py` with the hand values from the row pitch (L + 0.28 um) and the finger indices, for example 11.52 um and 2.5 um for both devices of `common_centroid_pair_1`.

The planted fault `centroid_broken` (`tests/faults/centroid_broken.patch`) turns the common-centroid unit from ABBA into AABB. In signoff's fault run the check then reports 2.56, 0.86 and 1.56 um in x on `common_centroid_pair_1..3` and fails. The fault entry waits for the line `centroid check FAILED`, because the cell names print the word centroid on a passing run too. That patch changes the one-row unit only, so it leaves the two-row `common_centroid_pair_5` as it was. The fault `two_row_centroid_broken` (`tests/faults/two_row_centroid_broken.patch`) draws that cell's upper row as `AAAABBBB`, and the check then reports 2.56 um in x on it and fails (`make layouts` and `make check-centroid` on a copy with the patch applied).

The four mirrors read 0 um in both axes in `make check-centroid` on the commit that added them to the check, and `current_mirror_1` is compared in `tests/test_centroid.py` with its hand value of 13.68 um and 1 um for both devices (1.14 + 2.28 x 5.5 um along the row). The planted fault `mirror_centroid_broken` (`tests/faults/mirror_centroid_broken.patch`) draws every mirror with the reference at one end and all output fingers after it. Its fault entry waits for the failure line of `current_mirror_1`, whose centroids then lie five pitches (11.4 um) apart. In the fault run of the sign-off on the commit that added it, the check reported 11.4, 3.84, 1.56 and 6.84 um in x on `current_mirror_1..4` (five, three, two and three pitches of 2.28, 1.28, 0.78 and 2.28 um) and failed.

The MIM arrays are checked by the same command. Their groups are told apart by the nets of both plates. Each capm shape is a unit, its top plate is followed through the via3 over it (the MIM contact) to metal4 and up to a label, and its bottom plate is the metal3 under it. Via3 elsewhere joins metal3 to metal4 as usual. Units with both plates on one net are dummies and are left out, and a unit between two groups' plates, an unlabelled or doubly labelled plate and a group without units all fail the check. Each group's centroid is the area-weighted mean of its units' capm, and every pair of groups is held to 0.215 um in both axes. The three arrays read 0 um for every pair in `make check-centroid` on the commit that added them, and `mim_array_2` is compared in `tests/test_centroid.py` with its hand value of 15.46 um and 12.22 um for both groups (2 x 6.48 + 2.5 um and 1.5 x 6.48 + 2.5 um). The planted fault `mim_centroid_broken` (`tests/faults/mim_centroid_broken.patch`) draws `mim_array_2` with the columns ABB and lets the generator accept them. In the fault run of the sign-off on that commit, the check reported 9.72 um in x (one and a half pitches of 6.48 um) and failed.

## The OTA at schematic level

The first-integrator OTA is a fully differential folded cascode with an nfet_01v8 input pair, PMOS top sources split into a fixed part and a CMFB share, gain-boosted PMOS cascodes, and NMOS cascodes on NMOS sinks. It is built from the primitive cells only. `rombic.sizing.ota` sizes it from the gm/Id tables and writes `blocks/ota/sizing.toml`, and `rombic.blocks.ota` builds every cell of that file with its primitive's generator and renders `blocks/ota/ota.spice.j2` into `build/netlist/ota.spice` (`make netlists`). Its cells and its two tiles are laid out and signed off one by one (below), and the OTA is laid out whole and signed off on its extracted netlist (The OTA laid out whole).

| Cell | Primitive | Devices | Nets |
|---|---|---|---|
| `ota_pair` | common-centroid pair, `AABBBBAA`, gates leaving at opposite ends | nfet_01v8 9.5/1 um x 8 per side, 60 uA | INP, INN into FN, FP over TAIL |
| `ota_tail` | current mirror 1:12 | nfet_01v8 4.25/2 um, 2 reference fingers | IBIAS (the pin is the diode) into TAIL |
| `ota_sink` (two) | cascode stack | nfet_01v8 4.25/2 x 14 under nfet_01v8 10.7/1 x 4, 70 uA | gates IBIAS and VCN |
| `ota_top` (two) | cascode stack | pfet_01v8 6.95/2 x 10 under pfet_01v8_lvt 9/0.5 x 6 | gates VBP and the booster output GCP or GCN |
| `ota_share` | common-centroid pair, `AABBBBAA` in two rows | pfet_01v8_lvt 5.15/1 x 16 per side, 80 uA | gates CMX into FP and FN |
| `ota_sense` (two), `ota_sense_load`, `ota_sense_tails` | pairs, the first two `AABBBBAA` | nfet_01v8_lvt 0.7/0.5 x 4, pfet_01v8_lvt diodes 5.15/1 x 4, nfet_01v8 tails of 20 uA | the sense node SM against VCM, CMC the VCM side's diode |
| `ota_sense_resistor` (two), `ota_sense_bridge` (two) | poly resistor, MIM array of one group | res_xhigh_po_0p35 791 um in 7 legs, cap_mim_m3_1 2 x 2 um | OUTP and OUTN to SM |
| `ota_bias_p`, `ota_bias_sinks` | mirror and pair | pfet_01v8 6.95/2, nfet_01v8 4.25/2, 10 uA each | VBP, and 10 uA into VCN and out of VCP |
| `ota_vcn`, `ota_vcp` | cascode stacks | lower device in triode, both gates on the drain | VCN for the NMOS cascodes, VCP and its middle node VFR |
| `ota_booster_pair`, `ota_booster_stack`, `ota_booster_mirror`, `ota_booster_tails` | pair, stacks, mirror, pair | 2.5 uA per side, booster pair nfet_01v8 1/0.5 x 2 | folding node against VFR, output on the cascode gate |
| `ota_booster_cap` (two) | MIM array of one group | cap_mim_m3_1 5 x 5 um | GCP and GCN to VDD |

Every bias current is a copy of IBIAS, so there is no self-biased loop. A current mirror in the library has one output, so the other copies of IBIAS are made by devices in other cells whose gates are on the IBIAS net, at the same L and finger width as the diode (the booster tails use half the width). The NMOS cascode bias VCN and the PMOS bias VCP come from self-biased stacks. In each stack the lower device is narrow and runs in triode with both gates on the drain, so the middle node sits about 0.25 V (VCN) or 0.3 V (VFR) from its rail and tracks the sinks' and top sources' saturation voltage over the corners. The folding nodes are held at VFR by the boosters.

### Why the boosted candidate

The plain candidate of the plan (tail 80 uA, 45 uA branches, pair in weak inversion, long PMOS cascodes) predicts 56.5 to 61.2 dB in `doc/ota_sizing.md` (with the resistive sensor), under the dc_gain row at ss_hot and ff_hot, so the plan's rule builds the boosted one. Two things the plan's gain budget left out cost the plain candidate its margin. The CMFB share must be pfet_01v8_lvt, because it mirrors the error amplifier's low-threshold diode, and a low-threshold device with only 0.3 V across it has a gm/gds of 20 to 40, so the share alone conducts more than the top source and the pair together. The PMOS cascode must also be low-threshold, because a pfet_01v8 cascode needs its gate near 0.2 V at tt and near ground at the cold slow corners to leave 0.3 V across the top source. A low-threshold cascode at L = 0.5 um has a gm/gds of only about 20. An exploratory plain netlist with these devices gave 57 dB at every corner, which agrees with the prediction.

The boosters multiply the cascode's gain by their own, about 40 dB, so the output resistance is set by the NMOS side. Each booster is a small NMOS-input folded amplifier. Its pair compares the folding node with VFR, its PMOS top sources and low-threshold cascodes fold the signal down, and an NMOS mirror turns it into a single output near 0.5 to 0.9 V on the main cascode's gate. A folding node above VFR pulls that gate down, which makes the cascode conduct more and brings the node back.

The budget follows the plan: a 120 uA tail, 70 uA cascode branches (I_tail / 2 plus 17 %), 130 uA top sources with an 80 uA CMFB share (62 %), 40 uA in the sense pairs, 20 uA in the boosters and 40 uA of bias with IBIAS. The tail ratio doubled adds 120 uA to a predicted 348 uA at 1.8 V, tt, which puts it at 465 uA, above the supply_current row. The gain fault with both cascode lengths halved still predicts 67.9 dB at its worst corner with the 5.83 MOhm sensor (73.1 dB with the old 33 MOhm one). The boosters hide it, so `faults:cascode_length_halved` will be a listed miss unless its output_range entry catches it. The PMOS cascode cannot be halved in the model anyway, since pfet_01v8_lvt has no model under 0.35 um, and the sizing code holds it at 0.35 um for that prediction.

### Common-mode feedback

The CMFB study below chose the resistive sensor, and `sizing.toml` selects it (`sensor = "resistors"`). Two 791 um strips of res_xhigh_po_0p35 (5.83 MOhm each at tt) run from OUTP and OUTN to the sense node SM, and 2 x 2 um MIM capacitors bridge them, so above a few MHz the outputs reach SM through the bridges, where the strips alone would lag. The error amplifier is two nfet_01v8_lvt pairs in parallel, each comparing SM with VCM, with their SM sides summed on SX and their VCM sides on CMC, both into pfet_01v8_lvt diodes. CMC is the VCM side's diode, so a rising output common mode raises CMC and turns the share down. The share is a 1:4 copy of the CMC diode, so the loop can raise each top source by its full range when the tail doubles. The strips are the cell `ota_sense_resistor` (the poly resistor primitive, 7 legs in series) and the bridges the cell `ota_sense_bridge`, both placed twice.

The template still holds the two-pair sensor of the plan (`sensor = "pairs"`), in which each pair compares one output with VCM. It loads the outputs with gates only, but its pairs run out of linear range at the swing edges, which the study shows costs the output range.

The share and its diodes are sized at L = 0.5 um and drawn at 1 um with twice the width, so each finger keeps its W/L and its 5 uA. At 0.5 um the share sat close to triode (0.32 V across it against a VDSAT of 0.23 V) and made most of the conductance at the folding nodes, which turned booster noise into output current. At L = 2 um their gates put about 4 pF on CMC, which left a common-mode phase margin of 20 degrees in an exploratory run. At 1 um they put about 1.1 pF there, and the sensor's bridges are sized for it (The resize before layout, below). The sense pairs run at a gm/Id of 15, which keeps their gate capacitance small.

### Benches

| Bench | Method | Figures |
|---|---|---|
| `benches/ac.sp` | unity feedback, each output to the opposite input through a Tian probe and a 0.25 V source, 1 pF on each output | `dc_gain_db` at 10 Hz, `ugf_mhz`, `phase_margin_deg` |
| `benches/supply.sp` | operating point with both inputs at 1.05 V | `current_ua`, the supply current including IBIAS |
| `benches/cmfb.sp` | the same differential loop, and a Tian probe between CMC and CMX; then the shifts set to 0.5 and 0 V, one way and the other, for the loop gain with the outputs at each edge of a 1 V differential range | `cm_phase_margin_deg`, `cm_ugf_mhz`, `cm_dc_gain_db`, `cm_gain_low_edge_db` and `cm_gain_high_edge_db` at 10 Hz |
| `benches/swing.sp` | the `ac` loop with a differential term in the level shifts, so the loop sets the differential output; two slow transient ramps from zero out to 1.2 V and to -1.2 V, read at every 50 mV | `range_vpp`, `low_edge_v`, `high_edge_v`, `cm_low_edge_v`, `cm_high_edge_v` |
| `benches/slew.sp` | 0.5 pF input and feedback capacitors, each output to the opposite input, with the DC loop through 1 GOhm and the 0.25 V shifts; a 1 V differential step up at 30 ns and down at 60 ns | `slew_vus` (the lesser edge), `slew_rise_vus`, `slew_fall_vus` |
| `benches/noise.sp` | inputs at 1.05 V from one differential source, outputs held by a slow ideal servo (1 GOhm, 1 F), `noise` at 1 MHz | `vn_1mhz_nv`, referred to the whole differential input |
| `benches/offset.sp` | an ideal servo of gain 1000 drives the input difference against the output difference around 1.05 V, so the output difference stays within microvolts of zero; one mismatch sample per run | `vos_mv`, the input difference (INP over INN) that zeroes the output |

The probe runs two AC analyses, one with a voltage injected in series at each output (plus on one side, minus on the other) and one with a current injected into each output. The loop gain is Middlebrook's combination of the voltage and current loop gains, T = (Tv Ti - 1) / (Tv + Ti + 2), which equals Tian's result.

The swing bench reads, at every step, the differential output, the output common mode and the OTA's own input difference, which is only microvolts, so the deck sets `reltol=1e-7` and `vntol=1e-12`. The incremental gain of each step is the output's rise over the input's rise, at the mean output of the two points. From the step nearest zero output the script walks out on each side to the first step under `{gain_floor_db}` and interpolates the crossing in dB. The figure is the widest span centred on zero output that both edges allow, which is twice the nearer edge, and the common mode is read at both ends of that span. A side that stays above the floor to the end of the sweep prints no figure, and a step whose output rises over a flat or falling input counts as far above the floor, because there the gain is near 1e6 and the input step is within the solver's tolerance. The bench first swept with `dc` in 10 mV steps, then in 50 mV steps; in a 5 mV sweep at tt_room the edges read by the 50 mV rule differed from the 5 mV ones by 0.3 mV. A `dc` sweep of this OTA solves every point again from scratch with gmin stepping, and gmin stepping can settle on a false point (the next section), so the sweep is now two transient ramps, each continued from the operating point at zero output. The next section gives the method and its runs.

Each slew edge runs from the level before its step to that level plus the nominal 1 V, and the slope is 0.6 V over the time from 20 to 80 %. An edge that falls short of 80 % in its window leaves its measure failed and the run void.

On b45ce73, `signoff run signoff/ota.toml` under `taskset -c 0,1` took 218 s of wall time and 432 s of CPU (median of three runs after a warm-up, 211 to 221 s), against 200 s on 71d41b3 before the junctions. The swing bench is the largest part, since each of its 49 points is a full operating point. A whole `.ci/run` on a fresh clone of b45ce73, under `taskset -c 0,1` with an empty HOME, took 646 s of wall time the first time, with the virtual environment still to install, and 531 s the second, with 684 tests in 286 and 281 s and the OTA's spec check in 204 s.

With the OTA's cells and tiles signed off on 957edd7, the same timed `signoff run signoff/ota.toml` took 223 s of wall time and 443 s of CPU (median of three after a warm-up, 218 to 229 s), of which the 21 cells' DRC, LVS and extraction take under a minute. The whole `.ci/run` on a fresh clone of 957edd7, under `taskset -c 0,1` with an empty HOME, took 756 s and 656 s (median 706 s), with 741 tests in 333 and 346 s and the OTA's spec check in 227 and 233 s. The tests alone under `taskset -c 0,1` took 282 s.

### False operating points

The design review's findings 19, 21 and 22 (Review of the OTA schematic before its layout) showed the benches taking figures from operating points that are not the circuit's: a swing sample whose output common mode sat at -0.38 V at one sweep point, and, with shorter sensor resistors, the `ac`, `cmfb` and `supply` benches settling with the sense node SM near 1e14 V and the outputs at a rail. Each such point came out of gmin stepping, the first fallback of ngspice's operating-point solve.

Every deck that instantiates the OTA now does the following:

- It sets OUTP, OUTN and the sense node (`v(x1.sm)`) to 0.8 V, the VCM that `VREF` gives, with `.nodeset`, so the first operating point starts there. A netlist without SM (the pair sensor, the study's core) leaves that one ignored with a warning.
- It turns gmin stepping off (`.options gminsteps=0`), except the open-loop swing deck of `tests/cases/`, whose `dc` sweep by source stepping read a falling transfer near an edge at tt_room and took 190 s instead of 60. So when Newton's method fails from the node sets ngspice finds the operating point by stepping the sources up from zero, as at power-up. Gmin stepping settled on the false points above, with SM near 1e14 V, where the body resistance of the kit's `res_xhigh_po` model has turned negative (its voltage term goes negative above some 27 kV across the 4500 um strip). With node sets alone, the `cmfb` bench still voided at fs_cold on a 5 MOhm sensor, at its high edge with the outputs' common mode at 1.934 V; with source stepping it reads 87.4 degrees there.
- It checks the output common mode against VCM, and a point more than 0.2 V from it voids the run. The deck prints an `Error:` line that names the point and the value (`Error: swing: false operating point at a sweep of -0.4 V: output common mode -0.398379 V is -1.19838 V from VCM`, from the planted case below), which voids the run in `signoff` and fails our own runs, and it prints no figure. The `ac`, `supply` and `noise` benches check their operating point, the `cmfb` bench each of its three (zero output and both edges of a 1 V range), the `slew` bench every timepoint of its transient, and the `swing` bench every sweep point.

The `ac`, `cmfb` and `noise` analyses solve their operating point again after the check, from the same node sets. So the check reads a separate solve. At all 15 corners on the schematic, no figure of those benches moved by more than 0.29 % (below), which a different operating point would not give.

**Why the swing bench ramps.** ngspice's `dc` sweep first tries Newton's method from the previous point, and only when that fails after `itl2` iterations does it solve the point from scratch with gmin stepping. With this OTA the first try fails almost everywhere. The 49-point sweep fell back to gmin stepping 47 times at ss_hot and 49 times at tt_room on the schematic, and 49 times in 50 points on sample 20 of seed 91226 at ss_hot, swept from zero outward with `itl2` at 50, 200 or 1000. With the sense resistors made ideal resistors and the steps cut to 0.2 mV, 4 of 6 points still fell back. Node sets apply to every such solve, but they did not keep all samples off false points (finding 21). A transient never solves a point from scratch after its first one: when Newton's method fails it shortens the step. So the sweep source is given two ramps in the control block, 0 to +1.2 V and 0 to -1.2 V, each 24 steps of 50 mV with 1 ms a step and a corner at every sweep point, where the transient lands exactly. Each ramp starts from the operating point at zero output, set by the node sets and checked with the rest. At 50 V/s of differential output the loop needs about 25 nV at its input to charge the 1 pF loads (1 mS of input gm), against 6 uV or more of static input difference between two points, so the two ramps' opposite senses move a step's gain by under 0.05 dB. The bench then runs in about 3 s against 15 s on the schematic. With gmin stepping off, all six benches at 15 corners take about 22 % more CPU time than with it on (218 s against 178 s with `-j 8`).

On 318c33c, with these benches, `signoff run signoff/ota.toml` under `farm-bench --pin 0,1` took a median of 133 s of wall time (132 to 138 s, three runs after a warm-up) and 262 s of CPU, against 223 s on 957edd7. The whole `.ci/run` on a fresh clone of 318c33c, pinned the same way with an empty HOME, took 706 s and 601 s (median 653 s), with 794 tests in 398 and 399 s and the OTA's spec check in 128 and 134 s. The tests alone under `taskset -c 0,1` took 378 s, of which 75 s is finding 19's sample through `signoff sim`.

After the resize before layout, with the `offset` bench's 40 samples and the sensor written as its legs, `signoff run signoff/ota.toml` on a fresh clone of 352f26f under `farm-bench --pin 0,1` took 201.3 and 201.5 s of wall time and 397 s of CPU (two runs, no warm-up), the spec check 200 and 201 s of it. The whole `.ci/run` there, pinned the same way with an empty HOME, took 850 s and 920 s (median 885 s), with 871 tests in 505 and 520 s, over the plan's 5 minutes for the tests and well inside the 60 minutes for the whole run.

With the whole OTA laid out and every bench run on its coarser R-C netlist, `signoff run signoff/ota.toml` on a fresh clone of 3a2f283 under `farm-bench --pin 0,1` took 655 and 703 s of wall time (median 679 s) and 1340 s of CPU (two runs, no warm-up), of which the spec check took 578 and 631 s and the two layout faults 76 and 71 s. The whole `.ci/run` there, pinned the same way with an empty HOME and the clone cleaned before each run, took 1527 and 1544 s (median 1535 s) and 2550 s of CPU, with 900 tests in 542 and 502 s and the OTA's spec check in 543 and 598 s. The extracted OTA makes its spec check about three times as long as the schematic's, and the whole run stays inside its 60 minutes.

**Runs.** Each is `signoff sim` on the schematic of this change, with `-j 8`.

| Run | Deck | Result |
|---|---|---|
| all six benches, 15 corners | old and new | the largest change of any printed figure is 0.39 % (`cm_ugf_mhz` at sf_cold, 14.759 to 14.818 MHz); `range_vpp` moves by at most 0.011 %, and no row's worst moves by more than 0.03 % |
| swing, ss_hot, 40 samples, seed 91226 | old | sample 20 reads 0.636 Vpp, with a sweep point at an output common mode of -0.38 V and SM at 1.5e15 V |
| the same | new | all 40 clean; 1.3232 to 1.5112 Vpp; sample 20 reads 1.4332 Vpp |
| swing, ss_hot, 40 samples, the CI seed | new | all 40 clean; 1.3459 to 1.5087 Vpp |
| ac, cmfb, swing at tt_hot, sf_cold, ff_hot, 10 MOhm sensor (`tests/cases/sizing_sensor_10meg.toml`) | old | `ac` at tt_hot void: its crossing measure found nothing |
| the same | new | all nine clean; `ac` at tt_hot 73.83 dB, 90.89 MHz, 69.27 degrees |
| swing, ss_hot, 40 samples, 10 MOhm sensor, the CI seed and seed 91226 | old | CI seed: samples 5 and 34 end in an ngspice overflow error in the resistor model, sample 23 reads 0 Vpp and sample 9 0.841 Vpp; seed 91226: sample 25 reads 0 Vpp |
| the same | new | all 80 clean; 1.3387 to 1.5011 Vpp (CI seed) and 1.3133 to 1.5029 Vpp (seed 91226) |
| all six benches, 15 corners, 10 MOhm sensor | new | no void; worst dc_gain 73.08 dB (ff_hot), worst CMFB phase margin 72.02 degrees (ff_hot) |
| all six benches, 15 corners, a 5 MOhm sensor (678 um in 6 legs) | new | no void; worst dc_gain 69.29 dB (ff_hot), worst CMFB phase margin 68.31 degrees (ff_hot). With the node sets but gmin stepping still on, the `cmfb` run at fs_cold was void. The old decks gave figures for this sizing at sf_cold (`cmfb`) and at ss_room, sf_cold and ss_hot at 1.8 V (`supply`), so finding 22's failing case did not show on it |
| all six benches, 15 corners, the sensor split into its 30 legs | new | no void; output range 1.4470 to 1.9237 Vpp, worst at ss_hot (the old deck read 0 at ff_room and 1.1909 at tt_cold); CMFB phase margin 68.89 degrees at its worst (ff_hot) |

`tests/test_false_points.py` holds the cases:

- every deck that instantiates the OTA, the benches, the open-loop decks of `tests/cases/` and the slew operating-point deck, sets the three nodes at VCM, for each OTA it holds, and checks the common mode;
- a behavioural OTA whose common-mode loop holds its outputs 0.21 V above or below VCM voids the `ac`, `cmfb`, `supply`, `noise` and `slew` benches with the stray named, and at 0.19 V above or below each prints its figures;
- the `cmfb` bench voids on a stray at only its high edge and at only its low edge, the `slew` bench on one that starts at 40 ns and names its time, and the `swing` bench on a planted common-mode dip of -1.18 V at -0.4 V of output, naming the point, or on an offset of 0.21 V at every point, while 0.19 V gives its figures;
- through `signoff sim`, sample 20 of seed 91226 at ss_hot reads over 1.3 Vpp, and the 10 MOhm sizing runs `ac`, `cmfb` and `swing` at tt_hot, sf_cold and ff_hot with no void.

`make wiring-budget` and `make cmfb-study` run these same benches through `signoff sim`. The wiring budget's capacitors now go inside the OTA's own subcircuit, so SM keeps the name that the node sets give it.

### Schematic figures before the resize

`signoff run signoff/ota.toml` on adcc1c1 judged the schematic at every corner of the specification, 1.62 V, with 1 pF on each output and the resistive CMFB sensor. Every transistor carries its junction areas and perimeters, the mirrored pairs are drawn with `AABBBBAA` units, and the boosters carry their compensation capacitors. The supply current is a row at tt and 1.8 V only, and slew and noise are stretch rows. The CMFB UGF comes from the same run's `cmfb` logs.

| Corner | Gain (dB) | UGF (MHz) | Phase margin (deg) | Range (Vpp) | Slew (V/us) | Noise at 1 MHz (nV/rtHz) | CMFB phase margin (deg) | CMFB UGF (MHz) | Supply at 1.8 V (uA) |
|---|---|---|---|---|---|---|---|---|---|
| tt_cold | 78.72 | 112.5 | 72.0 | 1.847 | 72.1 | 19.95 | 91.9 | 14.1 | 341.8 |
| tt_room | 78.39 | 98.5 | 70.5 | 1.682 | 70.8 | 21.66 | 88.5 | 15.4 | 346.8 |
| tt_hot | 77.66 | 88.4 | 69.7 | 1.536 | 68.9 | 23.66 | 86.5 | 15.5 | 349.5 |
| ss_cold | 78.72 | 109.4 | 73.0 | 1.695 | 70.3 | 20.84 | 96.2 | 6.7 |  |
| ss_room | 78.47 | 96.1 | 71.6 | 1.576 | 69.1 | 22.41 | 93.6 | 10.3 |  |
| ss_hot | 77.75 | 86.3 | 70.8 | 1.443 | 67.3 | 24.42 | 91.4 | 11.4 |  |
| ff_cold | 78.41 | 115.3 | 70.9 | 1.921 | 73.7 | 19.10 | 87.4 | 19.5 |  |
| ff_room | 78.02 | 100.7 | 69.3 | 1.740 | 72.4 | 20.93 | 84.4 | 19.4 |  |
| ff_hot | 77.26 | 90.5 | 68.5 | 1.591 | 70.5 | 22.94 | 82.3 | 19.0 |  |
| sf_cold | 78.22 | 113.8 | 72.8 | 1.827 | 72.7 | 20.29 | 91.4 | 14.8 |  |
| sf_room | 77.96 | 99.7 | 71.3 | 1.665 | 71.3 | 21.90 | 88.5 | 15.9 |  |
| sf_hot | 77.31 | 89.6 | 70.5 | 1.524 | 69.5 | 23.88 | 86.7 | 15.8 |  |
| fs_cold | 79.08 | 110.8 | 70.8 | 1.825 | 71.5 | 19.30 | 94.5 | 10.5 |  |
| fs_room | 78.68 | 97.0 | 69.3 | 1.675 | 70.2 | 21.15 | 89.9 | 13.5 |  |
| fs_hot | 77.82 | 87.1 | 68.6 | 1.537 | 68.4 | 23.23 | 86.6 | 14.6 |  |

The worst corners are 77.26 dB (ff_hot), 86.3 MHz (ss_hot), 68.5 degrees (ff_hot), 1.443 Vpp (ss_hot), 82.3 degrees of CMFB phase margin (ff_hot) and 349.5 uA (tt_hot), and every binding row is met on the schematic. With 86.3 MHz at ss_hot and 346.8 uA at tt_room, the current efficiency UGF x C_L / I_total is 249 MHz pF/mA. The CMFB UGF is lowest at ss_cold, 6.7 MHz.

The slew rate meets its stretch row at every corner, at least 67.3 V/us (ss_hot). The input noise meets its stretch row of 20 nV/rtHz only at tt_cold, ff_cold and fs_cold, and reads 24.42 nV/rtHz at ss_hot. ngspice's noise summary (`tests/test_noise_bench.py`) shows where it comes from, as shares of the output noise power.

| Cells | tt_room | ss_hot |
|---|---|---|
| `xpair` | 26.1 % (13.5 % flicker) | 25.1 % (11.3 % flicker) |
| `xbooster_pair_p` and `_n` | 30.4 % (25.6 % flicker) | 29.0 % (23.2 % flicker) |
| `xsink_p` and `_n` | 17.6 % | 18.0 % |
| `xbooster_mirror_p` and `_n` | 16.0 % | 16.8 % |
| `xshare` | 4.5 % | 4.9 % |
| `xtop_p` and `_n` | 2.6 % | 2.8 % |

The design review's estimate counted the pair, the sinks and the top sources, which with the share give 16.0 nV/rtHz at tt_room and 18.1 at ss_hot by our hand estimate. Its fixes took effect, since the top sources now give under 3 % of the power. About half of the noise comes from the gain boosters, which the estimate left out. Each booster's input pair is only 2 x 0.5/0.5 um a side, so its flicker noise moves the folding node, and the folding node's conductance (mostly the L = 0.5 um share) turns that into current. A booster pair with more gate area would cut this, but its gates sit on FP and FN, whose capacitance sets the non-dominant pole. We have not changed it. Even with no flicker noise from the booster pairs at all, ss_hot would read about 21.4 nV/rtHz (24.42 x sqrt(1 - 0.232)), so the row would also need the booster mirrors' and the input pair's flicker cut, and each fF of gate added to FP and FN costs about 0.09 degrees of the margin that the wiring budget leaves. input_noise stayed missed on that netlist. The resize before layout (below) took the share out of near-triode and widened the booster pair, and the row is now met on the schematic at every corner.

### The resize before layout

A measurement of the whole schematic before its layout (design review, findings 17, 18, 20 and 23) found the input noise over its row at 12 of 15 corners, two thirds of the offset variance in the CMFB share, and a third of the area in the 33 MOhm sensor. Three changes answer it, all made in the sizing code (`rombic/sizing/ota.py`), which wrote `blocks/ota/sizing.toml` again.

- The CMFB share and its diode in the sense load are sized at L = 0.5 um and drawn with W and L both doubled, 5.15/1 um, so each finger keeps its W/L and its 5 uA with four times the gate area. The share is drawn in two rows of `AABBBBAA` units to fit the height of the PMOS band.
- The booster pair's fingers are 1 um wide instead of 0.5 um, for their flicker noise.
- The sensor's resistance is chosen by the gain budget. The sizing takes the fewest legs of 113 um between 5 and 10 MOhm whose predicted worst-corner gain, with the resistors' load, keeps the plan's 66 dB plus the 3 dB by which a prediction may stray from simulation. Six legs (5.00 MOhm) predict 68.9 dB and seven (5.83 MOhm, 791 um) predict 69.8 dB at ff_hot, so seven are drawn. The `ac` bench reads 70.69 dB there.

The bridges come from a scan in the CMFB study, which runs the `cmfb` bench at all 15 corners for three resistances and four bridge sides, on the netlist with each leg as its own device (`make cmfb-study` with `JOBS=5` on 4a1f52e, 8 min 32 s). The table gives the worst corner's CMFB phase margin in degrees.

| Resistors | 1.5 um bridges | 2 um bridges | 2.5 um bridges | 3 um bridges |
|---|---|---|---|---|
| 6 legs, 5.00 MOhm | 42.8 (ff_hot) | 71.7 (ff_hot) | 67.2 (ff_hot) | 60.0 (ff_hot) |
| 9 legs, 7.50 MOhm | 51.4 (ff_hot) | 78.0 (sf_hot) | 67.3 (sf_hot) | 59.4 (ff_hot) |
| 12 legs, 10.00 MOhm | 56.5 (ff_hot), 1 void | 76.3 (sf_hot), 1 void | 65.6 (ff_hot), 1 void | 58.4 (ff_hot), 1 void |

A 2 um bridge is best at every resistance, and the margin falls steeply on both sides of it. A smaller bridge leaves the strip's own RC lag near the loop's crossing, and a larger one lets more of the outputs through above it, so the loop crosses higher, where the 1.1 pF that the larger share puts on CMC costs phase. The optimum follows the sense node's capacitance, which the resistance hardly moves, so the sizing keeps `BRIDGE_SIDE = 2.0` and does not scale it with the resistance. With 10 MOhm the `cmfb` run at fs_cold is void at every side, with the outputs settled at 1.976 V, above the supply. That is a false operating point, which source stepping does not avoid at that resistance. The chosen 5.83 MOhm gives figures at every corner.

`signoff run signoff/ota.toml` on 2df56e3 judged the resized schematic, with the sensor written as its seven legs.

| Corner | Gain (dB) | UGF (MHz) | Phase margin (deg) | Range (Vpp) | Slew (V/us) | Noise at 1 MHz (nV/rtHz) | CMFB phase margin (deg) | CMFB UGF (MHz) | Supply at 1.8 V (uA) |
|---|---|---|---|---|---|---|---|---|---|
| tt_cold | 73.34 | 129.2 | 69.3 | 1.922 | 78.7 | 15.02 | 86.4 | 19.6 | 342.3 |
| tt_room | 72.57 | 113.9 | 67.3 | 1.722 | 77.2 | 16.88 | 83.3 | 18.1 | 346.9 |
| tt_hot | 71.71 | 102.6 | 66.4 | 1.554 | 75.3 | 18.82 | 82.1 | 16.7 | 349.6 |
| ss_cold | 74.08 | 126.9 | 70.2 | 1.834 | 78.0 | 15.27 | 96.3 | 14.7 |  |
| ss_room | 73.35 | 111.9 | 68.3 | 1.647 | 76.6 | 17.10 | 88.0 | 16.3 |  |
| ss_hot | 72.49 | 100.9 | 67.4 | 1.486 | 74.6 | 19.04 | 85.0 | 15.9 |  |
| ff_cold | 72.36 | 131.3 | 68.4 | 1.964 | 79.3 | 14.77 | 84.6 | 18.2 |  |
| ff_room | 71.56 | 115.7 | 66.3 | 1.762 | 77.9 | 16.66 | 81.9 | 15.9 |  |
| ff_hot | 70.69 | 104.2 | 65.4 | 1.597 | 76.0 | 18.59 | 79.7 | 14.3 |  |
| sf_cold | 73.21 | 130.7 | 70.2 | 1.931 | 79.3 | 15.06 | 84.0 | 23.1 |  |
| sf_room | 72.48 | 115.3 | 68.3 | 1.731 | 77.8 | 16.90 | 81.6 | 20.6 |  |
| sf_hot | 71.65 | 103.9 | 67.4 | 1.566 | 75.9 | 18.83 | 80.7 | 18.8 |  |
| fs_cold | 73.41 | 127.3 | 67.8 | 1.874 | 78.0 | 14.88 | 94.9 | 11.1 |  |
| fs_room | 72.61 | 112.1 | 65.9 | 1.688 | 76.7 | 16.79 | 89.3 | 12.9 |  |
| fs_hot | 71.71 | 101.0 | 65.2 | 1.527 | 74.8 | 18.74 | 86.3 | 12.9 |  |

| Figure | Before, c8d6cc6 | After, 2df56e3 |
|---|---|---|
| dc_gain | 77.26 dB (ff_hot) | 70.69 dB (ff_hot) |
| unity-gain frequency | 86.32 MHz (ss_hot) | 100.90 MHz (ss_hot) |
| phase margin | 68.55 deg (ff_hot) | 65.15 deg (fs_hot) |
| CMFB phase margin | 82.26 deg (ff_hot) | 79.70 deg (ff_hot) |
| output range | 1.443 Vpp (ss_hot) | 1.486 Vpp (ss_hot) |
| slew rate | 67.27 V/us (ss_hot) | 74.63 V/us (ss_hot) |
| input noise at 1 MHz | 24.42 nV/rtHz (ss_hot) | 19.04 nV/rtHz (ss_hot) |
| offset sigma, 40 samples | 2.451 mV (tt_room) | 1.290 mV (tt_room) |
| supply current at 1.8 V | 349.52 uA (tt_hot) | 349.58 uA (tt_hot) |
| current efficiency, UGF x 1 pF / supply at 1.62 V | 249 MHz pF/mA (ss_hot, 347.3 uA) | 290 MHz pF/mA (ss_hot, 347.6 uA) |

The before column is `signoff sim` of every bench on c8d6cc6's netlist (the 33 MOhm sensor as one device), the offset from the new `offset` bench with the same 40 samples that CI runs, and both supply currents at ss_hot from the `supply` bench at 1.62 V. With the share still in one row the same 40 samples read 1.198 mV. Drawing it in two rows orders its fingers differently in the netlist, so every sample draws its mismatch differently, and no other figure moved. Every binding row and our CMFB row are still met on the schematic, and the input noise and the offset sigma now meet their stretch rows at every corner. The unity-gain frequency and the slew rate rose, because the 791 um strips put much less capacitance on the outputs than the 4500 um ones did. The gain fell by the sensor's larger load, as the budget allows, and the phase margin by the higher crossing.

The doubled tail, in a copy of `sizing.toml` (the CMFB study's `ota-resistors-doubled.spice`), now draws 423.42, 440.65 and 450.54 uA at tt_cold, tt_room and tt_hot, 1.8 V. These figures come from the `supply` deck with its common-mode check taken out, because the outputs really fall to 0.080 to 0.164 V, which the bench voids. The sizing still predicts 465 uA, since it lets the share deliver the whole extra current.

### Junctions

Until 8c162bb the templates wrote only w and l, so every junction of the schematic was zero. The `ac` bench at all 15 corners (`signoff sim signoff/ota.toml ac --schematic` on each netlist) shows what each step changed.

| Netlist | Worst phase margin (deg) | Worst UGF (MHz) |
|---|---|---|
| 8c162bb, no junctions | 67.47 (fs_hot) | 90.12 (ss_hot) |
| 26de93f, junctions, `ABBA` pairs | 63.49 (fs_hot) | 90.72 (ss_hot) |
| 8c68c8a, junctions, `AABBBBAA` on the four mirrored pairs | 64.87 (fs_hot) | 90.01 (ss_hot) |
| adcc1c1, with the booster compensation (below) | 68.54 (ff_hot) | 86.32 (ss_hot) |

The junctions cost 4 degrees at fs_hot. The `AABBBBAA` units give 1.4 of them back, because the `ABBA` input pair put both end dummies and three more drain columns on FN, and the share put its own on FP. The design review's estimate for the junctions alone was 62.6 degrees at fs_hot.

### Wiring budget

The layout adds wiring capacitance that the schematic cannot see, so the sizing carries a budget for the nets that set the poles, in the `[wiring]` table of `blocks/ota/sizing.toml`.

| Nets | Wiring (fF each) |
|---|---|
| FP, FN | 25 |
| GCP, GCN | 5 |
| OUTP, OUTN | 15 |
| YAP, YBP, MBP, YAN, YBN, MBN (the booster inner nets) | 3 |

`make wiring-budget` (`rombic/studies/wiring.py`) copies the OTA netlist with an ideal capacitor of the budget on each net, written inside the subcircuit `ota` (a booster's inner net through its tile, `xbooster_p.ya`), and runs the `ac` bench through `signoff sim` at fs_hot, ff_hot and fs_room, where the margin is least. The OTA netlist itself holds no ideal element. Wiring on GCP and GCN adds to the boosters' compensation and so raises the margin, and the layout may come in under its budget there, so the run is also made with GCP and GCN bare. `tests/test_wiring_budget.py` makes the same run and fails under 62 degrees, which leaves 2 degrees of the 60-degree row for what extraction adds beyond the budget.

On 8c68c8a's netlist the bare case read 61.65 degrees at fs_hot, so the sizing was mended. Each booster output now carries a 3 x 3 um MIM capacitor (cap_mim_m3_1, bottom plate on VDD), which slows the boosters and moves their doublet below the main crossing. In the same run on 8c68c8a's netlist with the capacitors added to it, the bare case at fs_hot read 64.23 degrees with 2 x 2 um, 66.44 with 3 x 3 um and 68.62 with 4 x 4 um, at a cost of 2.5, 4.1 and 5.4 MHz of UGF. The 3 x 3 um one was kept. It is now the cell `ota_booster_cap` (see the OTA's cells and tiles below). On the extracted OTA 3 um left too little margin, and the side is now 5 um (The OTA laid out whole, Phase margin after extraction).

| Load | Corner | UGF, 8c68c8a (MHz) | Phase margin, 8c68c8a (deg) | UGF, adcc1c1 (MHz) | Phase margin, adcc1c1 (deg) |
|---|---|---|---|---|---|
| budget | fs_hot | 89.1 | 63.13 | 85.9 | 67.28 |
| budget | ff_hot | 92.4 | 63.62 | 89.2 | 67.11 |
| budget | fs_room | 99.2 | 63.99 | 95.7 | 67.90 |
| budget, GCP and GCN bare | fs_hot | 90.6 | 61.65 | 86.5 | 66.44 |
| budget, GCP and GCN bare | ff_hot | 94.1 | 62.19 | 89.9 | 66.22 |
| budget, GCP and GCN bare | fs_room | 100.9 | 62.59 | 96.3 | 67.11 |

With the budget the worst margin is 66.22 degrees (ff_hot, GCP and GCN bare) and the worst UGF at these corners 85.9 MHz.

After the resize before layout the same run reads 63.18, 63.34 and 63.92 degrees with the whole budget and 62.11 (fs_hot), 62.22 (ff_hot) and 62.91 (fs_room) with GCP and GCN bare, at 99.2 to 111.2 MHz (`make wiring-budget` on 2df56e3). The run still clears its 62 degrees, by 0.11 degrees. The resize took 3.4 degrees from the schematic's margin (68.55 to 65.15), and the budget's cost stayed at about 3 degrees, so the layout has little room for wiring beyond the budget on FP and FN. The UGF row binds at ss_hot, which is not in this run. Its schematic figure of 86.3 MHz less the 3.2 MHz that the budget costs at fs_hot leaves about 83 MHz against the 50 MHz row.

### Checks of our own figures

| Check | Run | Result |
|---|---|---|
| `ac` against an open-loop AC run with an ideal DC servo (`tests/cases/ota_open_loop.sp`), tt_room | `tests/test_ota_benches.py`, on the stand-in and on the product netlist | product: 78.387 against 78.413 dB, 98.49 against 98.71 MHz, 70.45 against 70.42 degrees (limits 1 dB, 10 %, 3 degrees) |
| predicted gain and UGF against the `ac` bench, tt_room and ss_hot | `tests/test_ota_schematic.py` | 78.29 against 78.39 dB and 117.5 against 98.5 MHz at tt_room, 76.15 against 77.48 dB and 105.8 against 87.7 MHz at ss_hot (limits 3 dB, 25 %). The prediction leaves out the sense network's load and the booster compensation, so its UGF reads 19 to 21 % high |
| `supply` against the sizing code's branch currents, tt_room, 1.8 V | `tests/test_ota_schematic.py` | 346.8 uA against 348.2 uA predicted. The plain sum of the design currents is 360 uA, and the NMOS mirrors' outputs at lower drain voltages than their diode account for the difference |
| `ac`, `cmfb` and `supply` against hand values of a behavioural OTA | `tests/test_ota_benches.py` | 60.000 dB, 55.64 MHz, 60.98 degrees, 6.09 MHz and 73.66 degrees of the CM loop, and 110.0 uA, each within 1 % or 0.5 degrees of the hand value |
| `cmfb` loop gain at the edges against a hand loop whose sensor term saturates above VCM for one output | `tests/test_ota_benches.py` | 40.00 dB at the centre, 34.07 dB at the edge where the saturating output is high and 40.00 dB at the other, in both orders (OUTP, then OUTN), within 0.05 dB |
| `swing` against hand transfers of a behavioural OTA whose gain is A / (1 + (vod / Vk)^2) | `tests/test_swing_bench.py` | 1.09701 against 1.09739 Vpp, unequal edges in both orders (0.79758 Vpp from the nearer side), a dip under the floor read at its inner crossing (0.39832 Vpp), 25.35 mV narrower from a floor of 53.9 to 54.1 dB (hand 25.33 mV), 0 Vpp with the centre under the floor, and no figure where a side never falls |
| `swing` against an open-loop DC transfer, tt_room: vid set by ideal sources, the input common mode held 0.25 V over the output's, and the slope read point by point from a 20 uV pass and a 2 uV pass around each edge (`tests/cases/swing_open_loop.sp`) | `tests/test_swing_bench.py` | 1.6817 against 1.6809 Vpp, edges 0.8408 against 0.8405 V (limit 20 mV) |
| `slew` against hand slopes of a behavioural OTA whose output currents are clamped at 90 and 60 uA, in both orders | `tests/test_slew_bench.py` | 91.244 and 60.829 V/us to the hand values within 1 %, and `slew_vus` the lesser in both orders. Edges that settle at 79 % of the step, or are too slow for their window, give no figure, and 81 % does |
| `slew` against I_tail / C_L from the operating point, tt_room | `tests/test_slew_bench.py` | 70.77 V/us against 76.96 V/us (limit 20 %): 115.95 uA of tail current into 1.5066 pF, which is 1 pF, 181.9 fF of the output node's own and 0.5 pF in series with 0.926 pF of input and sampling capacitance. The bench reads 8 % low because the pair is no longer fully switched near 80 % of the edge |
| `noise` against the noise of resistors on the inputs of a behavioural OTA | `tests/test_noise_bench.py` | 12.875, 25.750 and 24.36 nV/rtHz (10 kOhm at 27 C, 40 kOhm, 30 kOhm at 85 C), each sqrt(4kTR) within 1 % |
| `noise` against a hand estimate from the operating point and the kit's noise parameters, tt_room and ss_hot | `tests/test_noise_bench.py` | 21.66 against 23.33 and 24.42 against 26.61 nV/rtHz (limit 25 %), and against the design review's 20 nV/rtHz at 85 C within a factor of 1.5 |
| junctions of every non-dummy finger of `common_centroid_pair_1` against Magic's extraction of its GDS | `tests/test_junctions.py` | all 16 fingers equal in ad, as, pd and ps (for example 0.14 um2 and 1.28 um per side of an inner column at W = 1 um), and each net of `common_centroid_pair_4` sums to its drawn columns |
| the symmetry check against cells whose two sides are known | `tests/test_symmetry.py` | the four `AABBBBAA` cells of the OTA equal on both sides, the `ABBA` input pair 7 against 4 drain columns from either side, and one 5 nm step of extra metal1 on one gate pad found (0.002 um2) |
| the wiring budget's capacitor against the same capacitance drawn inside a behavioural OTA, 1 pF on the inner net of its second pole | `tests/test_wiring_budget.py` | 46.768 degrees both ways, against 56.517 with no load |
| `offset` against offsets of 1.5, -1.5 and 0 mV planted at the input of a behavioural OTA | `tests/test_offset_bench.py` | each read back within 1 uV, with its sign |
| `offset` against a second reading of the same mismatch sample: the open-loop output difference with both inputs at 1.05 V (`tests/cases/offset_open_loop.sp`) over the `ac` bench's gain, seed 15, sample 1, tt_room | `tests/test_offset_bench.py` | 0.01393 mV against 0.01390 mV (-59.29 mV over 72.58 dB, limit 10 %). The runs are read as the CMFB study reads them, so a run with any ngspice error fails the test. Both samples of seed 50, the first choice, held an error from the poly resistor's model during source stepping (2.6e163 out of range for `^`), which voids a run in `signoff` too. Such errors showed in 5 of 240 offset runs over 120 other seeds, and in none of the 40 that CI runs |

In the open-loop run the outputs are loaded by a second copy of the OTA whose inputs take them through the 0.25 V shifts, because the opposite input's gate capacitance loads each output in the unity loop. Without that load the open-loop UGF read 38 % higher on the stand-in. The `ac` figure is therefore the UGF of the loop at unity feedback, as the phase-margin row asks, and not the UGF of the bare OTA with 1 pF. Both runs hold the inputs at 1.05 V, so the outputs sit at the common mode that the CMFB sets, a little under VCM.

Before the resize, the tail ratio doubled in a copy of `sizing.toml` gave 400.2, 423.7 and 438.4 uA at tt_cold, tt_room and tt_hot, 1.8 V, on the schematic (423.42, 440.65 and 450.54 uA after it, The resize before layout, above). The sizing code predicts 465 uA, because it assumes that the share delivers the whole extra current. In the run the share runs out of headroom with only 0.3 V across it, the outputs fall to 0.05 to 0.13 V, and the margin over the supply row is only 0.2 uA at tt_cold.

## The OTA's cells and tiles

Every cell that the OTA netlist instantiates is drawn by its primitive's generator from its entry of `blocks/ota/sizing.toml`, under the name that the netlist uses, and is a cell of `signoff/ota.toml`. `make layouts` writes their GDS and netlists after the primitive cells. The capacitors are MIM arrays of one group, a single capacitor in its ring of dummy units, and the sensor's resistors are the poly resistor primitive (legs of res_xhigh_po_0p35 in series). The OTA netlist holds exactly these cells and two tiles, and no kit device of its own. The whole OTA is laid out from them (The OTA laid out whole, below).

The boxes below are read from the written GDS (`make layouts` after the resize before layout, on 2df56e3) and equal the `area_um2` figures of `signoff run signoff/ota.toml`. The count is how often the OTA places the cell at its top level. The tiles' cells are counted in the tiles.

| Cell | Placed | Box (um) | Area (um2) | Placed area (um2) |
|---|---|---|---|---|
| `ota_pair` | 1 | 24.14 x 13.55 | 327.1 | 327.1 |
| `ota_tail` | 1 | 64.94 x 8.30 | 539.3 | 539.3 |
| `ota_sink` | 2 | 37.80 x 22.23 | 840.6 | 1681.2 |
| `ota_top` | 2 | 28.74 x 23.47 | 674.5 | 1349.0 |
| `ota_share` | 1 | 26.27 x 18.66 | 490.2 | 490.2 |
| `ota_bias_p` | 1 | 14.88 x 11.06 | 164.6 | 164.6 |
| `ota_bias_sinks` | 1 | 14.78 x 8.30 | 122.7 | 122.7 |
| `ota_vcn` | 1 | 8.16 x 14.44 | 117.9 | 117.9 |
| `ota_vcp` | 1 | 5.22 x 17.27 | 90.1 | 90.1 |
| `ota_booster_tails` | 1 | 14.78 x 6.16 | 90.9 | 90.9 |
| `ota_booster_cap` | 2 | 12.24 x 18.32 | 224.2 | 448.4 |
| `ota_booster_cap` at 5 um, since the layout | 2 | 18.24 x 24.32 | 443.6 | 887.2 |
| `ota_sense_resistor` | 2 | 5.74 x 119.19 | 684.2 | 1368.4 |
| `ota_sense_bridge` | 2 | 9.24 x 15.32 | 141.6 | 283.2 |
| `ota_booster` (tile) | 2 | 20.30 x 26.34 | 534.6 | 1069.2 |
| `ota_cmfb` (tile) | 1 | 25.46 x 29.05 | 739.9 | 739.9 |
| `ota_booster_pair`, `ota_booster_stack`, `ota_booster_mirror` | in `ota_booster` | 5.78 x 5.05, 8.22 x 16.42, 8.78 x 4.65 | 29.2, 135.0, 40.8 |  |
| `ota_sense`, `ota_sense_load`, `ota_sense_tails` | in `ota_cmfb` | 8.89 x 4.75, 14.00 x 9.26, 23.89 x 8.30 | 42.3, 129.7, 198.4 |  |
| Sum | | | | 8882.1 |

The sensor's two resistors and two bridges take 1652 um2, a fifth of the sum. At 33 MOhm they took 6704 um2, half of it.

### The composer

`rombic/compose.py` builds a block from cells that are already signed off. It never draws a device, so the block holds exactly the devices of its cells, and its netlist is one instance line for each placement under the cells' own subcircuits. It runs in four steps.

1. **Place.** Each placement gives a cell, the point where the cell's own origin lands, one of Magic's `getcell` turns (0, 90, 180, 270, h, v) and the net on each of the cell's ports. The composer refuses two boxes that overlap (boxes that only touch are accepted), a port that the cell lacks, and a port that is on no net. Magic reads each cell's GDS with `gds readonly true`, so the block's GDS carries the cells exactly as they were signed off.
2. **Wells, taps and rings.** A region is a list of cells that one ring closes: a p-tap ring on VSS, or an n-tap ring on VDD whose n-well covers all it encloses. The ring keeps the guard ring primitive's clearance from the cells, and a ring that runs into a cell outside its region is refused.
3. **Route.** Nets are routed in the order given, most sensitive first. Each net gets one metal3 trunk. Every pin reaches it either by a metal2 riser straight from the pin, or by a via stack on the pin, a metal3 run out to one side and a metal2 riser, whichever clear way is shorter. A shape is clear when it keeps the layer's spacing from the cells' metal and from every route drawn so far, of its own net too unless it touches. Metal2 over each small metal1 pad is kept for that pad's own net. The trunk height is tried from the one nearest to the pins outward, and a net with no clear way at any height is refused, naming the pin that could not get out. A net on no placed port is refused.
4. **Label pins.** Each port is labelled on its trunk, or on a copy of its one cell pin where the net has no route.

A via2 on a metal1 pin sits 0.3 um beside the via1, because Magic's stacked contact fails via2.4a, and a row's metal2 tracks are now one drawn via2 (0.28 um) high so that a via2 can land anywhere along them. `tests/test_compose.py` covers the refusals, boxes that touch (accepted) and boxes that overlap by 5 nm (refused), a port of a turned cell at its expected coordinate for all six turns, and Magic's own placement of a turned cell, read back from the GDS, for four of them.

### Tiles

`rombic/blocks/tiles.py` composes the two tiles from the cells that `rombic.blocks.ota` draws. Both are cells of `signoff/ota.toml` and pass DRC and LVS there.

| Tile | Cells | Rings | Ports | Box (um) |
|---|---|---|---|---|
| `ota_booster` | booster pair and mirror below, the two booster stacks above | p-tap around the NMOS cells, n-tap with its n-well around the stacks | GC, F, VFR, T, VCP, VBP, VDD, VSS | 20.30 x 26.34 |
| `ota_cmfb` | the sense tails, the two sense pairs above them (the second turned h), their load on top | p-tap around the tails and pairs, n-tap around the load | SP, SN, VCM, CMC, IBIAS, VDD, VSS | 25.46 x 29.05 |

The OTA places the booster tile twice, so the inner nets YA, YB and MB stay inside it. With the resistive sensor both sense pairs take SM, through the tile's ports SP and SN. The CMFB study replaces the one `ota_cmfb` instance with its ideal servo.

The schematic figures did not move when the netlist changed to the tiles and the new cells. `signoff sim signoff/ota.toml ac supply cmfb swing slew noise --schematic` at all 15 corners on 117bd91's netlist and on 37b41ab's gives the same worst figures, and no corner of any row differs by more than 1.4e-8 in its unit.

| Row | Corners | Worst, 117bd91 | Worst, 37b41ab | Largest difference at any corner |
|---|---|---|---|---|
| dc_gain | 15 | 77.26 dB (ff_hot) | 77.26 dB | 0 |
| unity_gain_frequency | 15 | 86.32 MHz (ss_hot) | 86.32 MHz | 0 |
| phase_margin | 15 | 68.54 deg (ff_hot) | 68.54 deg | 0 |
| output_range | 15 | 1.443 Vpp (ss_hot) | 1.443 Vpp | 1.4e-8 V |
| supply_current | 3 | 349.5 uA (tt_hot) | 349.5 uA | 0 |
| slew_rate | 15 | 67.27 V/us (ss_hot) | 67.27 V/us | 0 |
| input_noise | 15 | 24.42 nV/rtHz (ss_hot) | 24.42 nV/rtHz | 1e-9 nV/rtHz |
| cmfb_phase_margin | 15 | 82.28 deg (ff_hot) | 82.28 deg | 0 |

The resistor cell's netlist first held the merged resistor, which LVS compared with the drawn legs after merging them in series. A netlist with each leg as its own device was also run (`signoff sim` on a working netlist of this change, all benches at 15 corners). The kit's model puts half of each device's capacitance to the substrate on each end, so 30 legs spread that capacitance along the strip instead of lumping it on OUTP, OUTN and SM. The UGF then rose by 3 to 4.7 % and the CMFB phase margin fell by up to 14 degrees (worst 68.93 degrees at ff_hot), and the `swing` bench lost its range at tt_cold and ff_room, where one sweep step near the centre read under the gain floor. The extracted OTA will carry the legs, so the extraction issue will meet the same effects. Since the repair against false operating points, the `swing` bench on the same split netlist reads 1.4470 Vpp or more at all 15 corners (False operating points, above). Since the resize before layout, the resistor's netlist writes one device per leg (`XR0` to `XR6` between A, N1 to N6 and B), so every bench runs on the legs as extraction sees them, and LVS compares leg with leg.

### Booster wiring against the budget

`make check-wiring` extracts the booster tile (`signoff extract signoff/ota.toml ota_booster`) and `rombic/checks/wiring.py` sums, for each net, every capacitor between a piece of that net and another net. Each tile net is held to the lesser budget of the two OTA nets it is (YAP and YAN for YA).

| Net | Wiring (fF) | Of it, in the cells | Budget (fF) |
|---|---|---|---|
| YA | 9.73 | 6.60 (pair drain 1.56, stack middle node 5.04) | 3 |
| YB | 9.96 | 5.64 (0.60 and 5.04) | 3 |
| MB | 8.90 | 4.63 (stack drain 1.21, mirror input 3.42) | 3 |

The figures are from `make check-wiring` on 37b41ab, and the cells' share from the same nets in the cells' own extraction. After the resize before layout, with the booster pair's fingers 1 um wide, the check reads 10.01, 9.95 and 8.79 fF (`make check-wiring` on 2df56e3). The budget is missed on every inner net, and the cascode stack's middle node alone takes more than the budget. Narrowing the tile did not help: with 3.0, 1.5 and 1.0 um between the rings and 2.0, 1.0 and 0.6 um between cells, YA read 9.85, 9.78 and 9.81 fF. A gap of 1.0 um left no way out for the CMFB tile's VSS, so 1.5 um between the rings and 2.0 um between cells were kept. The budget is our own, not a row of the specification, so the miss is listed in `tests/misses` as `check-wiring:ota_booster`. CI runs the check, accepts only that listed miss, and fails once the row is met.

The budget was set when each fF on these nets cost margin, before the boosters had their compensation capacitors. With both tiles' R-C extractions in place of their subcircuits in the schematic, `signoff sim signoff/ota.toml ac cmfb` at all 15 corners reads a worst phase margin of 68.78 degrees (ff_hot, against 68.54), a worst UGF of 84.12 MHz (ss_hot, against 86.32) and a worst CMFB margin of 81.45 degrees (ff_hot, against 82.28). The sum over every capacitor of the booster tile's extraction, 88.16 fF, equals the `ota_booster.wiring_fF` figure that the `pex` check of `signoff run signoff/ota.toml` reports on c370f23, so the check reads the same netlist that sign-off simulates.

### Area of the whole OTA

The plan's floorplan puts the NMOS cells in a band at the bottom with the tail row under them, the PMOS cells and the booster tiles above, and the CMFB tile, the bias cells and the capacitors in a band on top. The estimate below keeps 4 um between cells and 6 um between bands for the routing channels, and 3 um at each edge for the rings and the supply rails. The boxes are those of `make layouts` after the resize before layout, in which the share is drawn in two rows (26.27 x 18.66 um instead of 44.73 x 9.26 um in one).

| Band, bottom to top | Cells, left to right | Width (um) | Height (um) |
|---|---|---|---|
| tail | `ota_vcn`, `ota_bias_sinks`, `ota_tail`, `ota_booster_tails` | 114.7 | 14.44 |
| NMOS | `ota_sink`, `ota_pair`, `ota_sink` | 107.7 | 22.23 |
| PMOS | `ota_booster`, `ota_top`, `ota_share`, `ota_top`, `ota_booster` | 140.4 | 26.34 |
| CMFB and bias | `ota_sense_bridge`, `ota_booster_cap`, `ota_bias_p`, `ota_cmfb`, `ota_vcp`, `ota_booster_cap`, `ota_sense_bridge` | 112.5 | 29.05 |

The four bands give a core of about 146.4 x 116.1 um (16,990 um2). In one row the share would have made the PMOS band 158.8 um wide and the core 19,130 um2. The two sensor resistors of 5.83 MOhm are 5.74 x 119.19 um each (seven legs of 113 um), against 18.62 x 156.19 um at 33 MOhm.

| Resistors | Block (um) | Area (um2) |
|---|---|---|
| a column at each side, as the plan drew them | 165.8 x 125.2 | 20,760 |
| turned a quarter turn, each a thin band of 119.19 x 5.74 um across the core | 146.4 x 139.5 | 20,420 |
| legs cut to the heights of the tail, NMOS and CMFB bands, in their spare width, each resistor in three pieces | 146.4 x 116.1 | 16,990 |

The narrower bands leave about 1,900 um2 of spare width beside them, and each resistor needs about 700 um2 with its rings, so the third way fits by area, with legs of about 11, 19 and 26 um on each side. It costs two more rings and two more joins on each resistor, which the layout of the whole OTA weighs against the 3,000 um2 it saves. Every way misses our own target of 10,000 um2. Only the third meets the specification's stretch row of 0.02 mm2 (20,000 um2) by this estimate. The first misses it by 4 % and the second by 2 %. The area row is a stretch row, so it gates nothing. The layout of the whole OTA puts the resistors in side columns and measures 19,648 um2 (The OTA laid out whole, Area).

## The OTA laid out whole

The OTA's top cell `ota` is composed by `rombic/blocks/floorplan.py` from the cells and tiles above, with the composer's four steps. It holds exactly the instances of the schematic's `ota` subcircuit, under the same names, so LVS compares device with device and the layout carries no device of its own. `make layouts` writes it after the tiles, and `signoff/ota.toml` judges it at `build/gds/ota.gds` against the netlist that `rombic.blocks.ota` writes from the sizing.

![The OTA's floorplan](ota_floorplan.png)

The picture is drawn from the built GDS by `doc/ota_floorplan.py` (`$PYTHON_EXE doc/ota_floorplan.py`), with each placed cell outlined and named. A cell placed twice is marked (P) on the left half and (N) on the right.

### Floorplan

The P half lies left of the vertical centre line and the N half is its mirror image. Every cell placed twice (sinks, top sources, boosters, booster capacitors, sense resistors and bridges) is placed turned `h` on the right, so the two halves of each mirrored net see the same cells beside them. The cells that serve both halves sit on the centre line.

| Band, bottom to top | Cells | Well and ring |
|---|---|---|
| 1 | `ota_bias_sinks`, `ota_tail` (centre), `ota_vcn` | one p-tap ring around bands 1 and 2 |
| 2 | `ota_sink` (P), `ota_booster_tails` under `ota_pair` (centre), `ota_sink` (N) | |
| 3 | `ota_booster` (P), then `ota_top` (P), `ota_share` (centre), `ota_top` (N), then `ota_booster` (N) | one n-well with its n-tap ring around the two top sources and the share; each booster tile has its own |
| 4 | `ota_sense_bridge` (P), `ota_booster_cap` (P), `ota_bias_p` and `ota_vcp`, `ota_cmfb` (centre), `ota_booster_cap` (N), `ota_sense_bridge` (N) | an n-well with its n-tap ring around `ota_bias_p` and `ota_vcp`; the CMFB tile has its own |
| beside all bands | `ota_sense_resistor` (P) on the left edge, (N) on the right | the resistor's own p-tap ring |

The input pair sits right above the tail and right below the share, and each booster stands beside the top source whose gate it drives, so FP, FN, GCP and GCN stay short. The booster tails sit under the pair, on the centre line between the two boosters that they feed (the design review's finding 14). The bias cells are not matched to anything, so they fill the spare width beside the tail and the CMFB tile. The sense resistors are 118.9 um long, longer than the bands are high, so they stand as columns at the two sides, beside the outputs that they load. They reach under the channels and rails at the top and bottom, which hold no metal1.

Each row of every cell carries its own tap strip under its diffusion, drawn so that no diffusion lies more than 15 um from a tap contact of its own well (LU.2 and LU.3), so the composition draws no tap strip between rows. Magic's rules in `signoff run` check that distance on the whole OTA. Every body is VDD or VSS, and VSS is the only substrate tie.

Between the bands there are 4 um channels for the metal3 trunks, and beside the centre column 6 um corridors, where the risers of the nets that cross from band to band pass. The supplies are metal3 rails 2 um wide along the bottom edge (VSS) and the top edge (VDD), and they reach the cells through the straps, posts and legs of the supply feed below. A row of metal2 posts joins the p-tap ring's bottom side to the VSS rail, and the other rings and the cells' body taps are routed to the rails, straps and legs in groups. In the channel between the NMOS and PMOS regions, the p-tap ring and the n-tap ring each carry a metal1 strap out over the channel, to exactly m1.2 (0.14 um) from each other. That gap is the one that the `metal1_spacing_cut` fault moves, and `tests/test_ota_layout.py` finds it in the built GDS.

The ten pins are labelled on metal in the top cell at the edges, symmetric about the centre line (the design review's finding 27). The integrator's feedback capacitors join OUTN to INP and OUTP to INN, so each input sits beside the output that feeds it back.

| Pin | Edge | x (um) | Layer | Notes |
|---|---|---|---|---|
| OUTP, OUTN | bottom | -18.64, 18.64 | metal2 | |
| INN, INP | bottom | -12.64, 12.64 | metal2 | under the lines that climb to the pair's gate pads |
| VCM, IBIAS | top | -9, 9 | metal2 | |
| CMC, CMX | top | -3, 3 | metal2 | side by side, so that one short wire ties them |
| VSS, VDD | bottom, top | 0 | metal3 | labelled on their rails |

The bottom and top pins reach through their rail into the channel inside it, and the pads of OUTP, OUTN and CMC reach 1.6 um deeper than their neighbours', so that each pin's first metal3 run lies at its own height.

### Routing

The nets are routed in the plan's order: FP and FN first, then GCP and GCN, then OUTP, OUTN, the sense node SM, CMX and CMC, then the booster tails and the bias nets, and the supplies last. INP, INN and TAIL are drawn before any route (below). The composer gained what the whole OTA needed, and the two tiles come out of it byte for byte as before.

- A region may be named, and a pad is metal that the block draws for a net before routing (a rail, a pin at an edge, a strap). A net can be routed in groups, each its own trunk joining the named cells, ports, rings and pads. SM is joined inside the CMFB tile first and then to the resistors and bridges, and each supply is routed in groups that each reach a ring or a rail.
- A pin on metal4 is reached on the cell's own metal3 under its via3, which is how the MIM capacitors' bottom plates are joined. A metal3 pin can also be left by a via2 near its lower or upper edge and a metal2 riser, because each plate is closed in by the capacitor's own dummy units on metal3.
- The OTA block is routed with care that the tiles did not need. Its vias keep via.2 and via2.2 from the cells' own vias, a via2 keeps capm.8 from every MIM plate, and metal3 keeps capm.11 (1.34 um) from every plate but its own and m3.3cd from metal3 wider than 3 um. A pin whose own height is taken by a neighbour's run may jog up or down on metal2 by 0.7 to 2.1 um first. A metal1 pin that the cell's own via1 already joins to metal2 may be reached on that metal2.
- Shapes are looked up in 4 um bins, and up to 400 trunk heights are tried instead of 60. Composing the OTA takes 15 to 45 s.

The two halves of each mirrored net are placed as mirror images, but the router is greedy and routes each net on its own, so their routes are not mirror images. The extracted wiring of each pair is in the table below.

### The supply feed

On the layout of e9d4009 every connection from the VDD rail lay left of x = -13 um, and the top sources, the share and both boosters (about 280 uA) reached VDD through one 0.28 um metal2 riser with one via1 and one via2 (the design review's finding 25). Each supply now reaches its cells through metal at least 2 um wide, joined to its rail on both sides of the centre line.

| Supply | Part | Layer | Joins |
|---|---|---|---|
| VSS | posts from the rail, five under the tail, one under each of the bias sinks and VCN | metal2, 2 um | the cells' source tracks |
| VSS | a strap over the sinks' source tracks, across both halves | metal3, 2 um | via2 rows along both tracks |
| VSS | a post from the rail at each end of that strap, and one in each gap of band 1 | metal2, 2 um | the strap and the sinks' tracks |
| VSS | a leg up each corridor from the strap to the CMFB tile's VSS, and a bar into the N end of the tile's sense-tail track | metal2, 2 um | the tile's VSS at both ends |
| VSS | a leg beside each sense resistor, with a stub into the booster tile's VSS | metal2 and metal3, 2 um | the booster tiles and band 4's capacitors |
| VDD | a leg over each sense resistor from the rail down to a strap through the booster tile's VDD, which steps down beside the top source | metal3, 2.9 and 2 um | the boosters' VDD |
| VDD | a strap under the band 3 source tracks, posted up to the tops' and the share's tracks | metal3 and metal2, 2 um | every band 3 source |
| VDD | a leg between the bias cells on each side, from the rail down through the top sources' tracks to that strap | metal2, 2 um | the tops' tracks, the strap, the bias n-tap ring and the VCP generator |
| VDD | a strap under the share's upper row, posted up to its source track | metal3 and metal2, 2 um | the share's upper row, which fed through one riser before |
| VDD | two posts from the rail down onto the CMFB tile's load track | metal2, 2 um | the tile's load |

Every overlap of two of these parts carries an array of vias. The rings, the cells' body taps and band 4's bias and capacitor ports are routed to them in groups as before, and `compose.double_vias` then gives every routed via on VDD and VSS a second via beside it, with both metals grown over the pair, or stops the build and names the via left single. The composer's `claim` puts a tile's inner source track, which no port names, on the net that the tile joins it to, so that a post or bar may land on it.

`make check-supply-drop` (`rombic/checks/supply_drop.py`) runs the supply bench's operating point at tt_room on Magic's full R-C netlist and reads, for each cell, the largest drop below the VDD pin and rise above the VSS pin at any of its devices' supply terminals, against our own 1 mV. Each extracted device is matched to its cell by model, size and signal nets, and a dummy that fits several cells goes to the nearest matched device through the resistor network; the 24 MIM dummy units fit two cells alike and are reported as such. CI runs it after `make extract`.

| Cell | VDD drop, e9d4009 (mV) | VDD drop, now (mV) | VSS rise, e9d4009 (mV) | VSS rise, now (mV) |
|---|---|---|---|---|
| share | 12.416 | 0.814 | | |
| top_p, top_n | 8.875, 9.287 | 0.696, 0.691 | | |
| booster_p, booster_n | 8.294, 8.714 | 0.513, 0.477 | 2.117, 2.179 | 0.767, 0.770 |
| cmfb | 4.460 | 0.562 | 3.252 | 0.704 |
| vcp | 4.295 | 1.473 | | |
| bias_p | 3.552 | 0.791 | | |
| tail | | | 3.457 | 0.361 |
| sink_p, sink_n | | | 3.046, 2.655 | 0.458, 0.459 |
| vcn | | | 1.878 | 0.970 |
| pair, booster_tails | | | 1.214, 1.734 | 0.196, 0.446 |

The "now" column is `make check-supply-drop` on bf00aa9, 346.67 uA from the supply, and the e9d4009 column the same check on that commit's extraction. Every cell but the VCP generator is within 1 mV. Its worst terminal is the source of its lower device X5, 1.473 mV below the pin, while the supply network at its source track reads 0.25 mV. The rest lies in the device's own source column: Magic's netlist puts 106 Ohm between the column's diffusion node and its via on the track, which is five p+ diffusion contacts at the 585 Ohm each of the kit's Magic technology. By hand, 585 / 5 = 117 Ohm times X5's 10.13 uA (the same operating point) is 1.19 mV, and with the network's 0.25 mV it gives 1.44 mV against the check's 1.473 mV. Three supply networks were tried for it: a routed connection (2269f84, 1.80 mV), the CMFB load posted from the rail so that it no longer shares that route (409cb06, 1.54 mV), and a metal2 bar from the inner VDD leg into the far end of its source track (001b213, 1.47 mV). Only a lower current density in the device would help, which is a sizing change, so the miss is listed in `tests/misses` as `check-supply-drop:ota`.

For a hand sum of one strap, the P side's inner VDD leg is 2 um of metal2 over 21.47 um between its nodes at y = 77.98 and 56.51 um, 10.7 squares or 1.34 Ohm at 0.125 Ohm per square, where Magic's netlist has 1.78 Ohm between the same nodes. The operating point puts 40.46 uA through it, so the hand sum gives 0.054 mV against the 0.072 mV between the two nodes' voltages.

### Input pads and TAIL

The input pair is drawn in the form whose gates leave at opposite ends (`gate_exits = "opposite"`, `common_centroid_pair_6` among the primitives): GA, which is INP, leaves past the right end on the upper bus, and GB, which is INN, past the left end on the lower bus, with locali strips of one size. INP and INN are drawn before any route as mirror images, each from its bottom pin on metal3 over the tail, then on metal2 straight up just outside the pair's box (0.28 um from its edge) to the height of the upper pad, with a metal2 jog into each pad at its own height. Every route is kept off the pair's diffusion and gates on metal2 and metal3, and `tests/test_ota_layout.py` fails if any metal of the top cell lies over the pair's gates. On e9d4009's GDS that test finds INP's metal2 over an INN gate at (-7.745, 29.26) um, the place of the design review's finding 26, and on this layout it finds none. VCM and IBIAS now leave from the top edge, so no bias line runs beside an input.

The pair's TAIL leaves both ends of its source track and runs down the corridors outside the input lines. The upper gate bus lies under the pair's drain and source straps and the lower one does not, so with TAIL's risers at equal distance INP still carried 1.75 fF more than INN (23.76 against 22.01 fF, `make extract` on a working copy of bf00aa9 with both risers 0.52 um from the lines). TAIL's riser on INN's side therefore runs 0.28 um from INN's line and the one on INP's side 0.92 um from INP's, which brings the two within 0.55 fF.

### The coarser R-C netlist

Magic's R-C extraction of the OTA holds 21,827 resistors, 92 % of them in the meshes of VDD and VSS. On an early layout of this work one `ac` run took 158.6 s on it against 10.5 s with the supplies shorted, so the whole sign-off would have taken about two hours on two cores. This is the case of the design review's finding 15. `make extract` runs `signoff extract signoff/ota.toml ota -D coarse=`, which writes Magic's netlist while the `coarse` variable is empty, and `rombic/coarse.py` then shorts every piece of VDD and of VSS into its port node. Every device, every resistor of a signal net and every capacitor stays as Magic wrote it, and a capacitor between two pieces of one supply, which now has both ends on one node, is dropped. `signoff/ota.toml` takes the result through the `extracted` key, so signoff checks that it matches the schematic. It held all 1447.64 fF of Magic's capacitance on 81cc9ae, which is also the `ota.wiring_fF` figure of the `pex` check, and 1,639 resistors. Shorting the supplies hides their drop from every bench. On e9d4009 the offset bench's nominal point at tt_room (`signoff sim signoff/ota.toml offset --corner tt_room --samples 0`) read -0.6525 mV on Magic's netlist and -0.0428 mV on the coarser one, because the PMOS core hung on one riser. With the supply feed above it reads -0.1658 mV on Magic's netlist and -0.1126 mV on the coarser one (`tests/test_coarse.py` on 460f6ed), and that test fails CI when the two differ by more than 0.1 mV.

Both netlists were run with `signoff sim signoff/ota.toml ac slew --corner ff_hot,fs_hot,ss_hot`, once with `-D coarse=` for Magic's own, on the commit that laid the OTA out whole (81cc9ae).

| Corner | dc_gain (dB), Magic / coarser | UGF (MHz) | Phase margin (deg) | Slew (V/us) |
|---|---|---|---|---|
| ff_hot | 70.644 / 70.629 | 91.158 / 91.534 | 62.510 / 62.493 | 73.741 / 74.078 |
| fs_hot | 71.616 / 71.644 | 88.993 / 89.411 | 62.636 / 62.572 | 72.193 / 72.568 |
| ss_hot | 72.358 / 72.421 | 89.739 / 90.182 | 64.837 / 64.761 | 71.836 / 72.274 |

The coarser netlist reads the UGF 0.41 to 0.49 % high, the slew 0.46 to 0.61 % high and the phase margin 0.02 to 0.08 degrees low. The slew's rising and falling edges differ by 1 % on Magic's netlist and by 0.1 % on the coarser one, which we put down to the supply meshes' drop while the outputs slew. The six runs took 5 min 23 s on Magic's netlist and 24 s on the coarser one, with three jobs.

### Phase margin after extraction

The first extracted OTA missed the phase margin row. With 3 x 3 um booster capacitors and the gate buses as they were, `ac` read 56.56 degrees at fs_hot on Magic's netlist (the first layout of this work). Shorting one group of nets at a time in the coarser netlist, at fs_room on a working copy of this change, showed where it went. The input nets' resistance took 7.3 degrees (54.61 against 61.93 with INP and INN shorted), while shorting FP and FN, GCP and GCN, the outputs, the booster inner nets, the bias nets or the CMFB nets each moved it by less than 0.3 degrees. The `ac` bench closes its loop through the inputs, as the integrator will, so the resistance of the input pair's gate network is a pole inside the loop. From the INN pin to the gates it was 0.76 to 1.33 kOhm, most of it in the locali strip that carries each gate bus of a mirrored row out to its pad past the row end.

Two changes bring the margin back.

- **Wider gate-bus locali.** `rombic/row.py` now draws each pad bus's locali strip 0.23 um wider towards the diffusion and 0.12 um wider away from it, to li.3 from the diffusion columns' locali and from the lower end dummies' locali, alike on the upper and the lower bus, so the two buses of a mirrored row still carry equal metal. From the INN pin to the gates the resistance is now 0.48 to 0.76 kOhm, and the rest is in the poly fingers. On the coarser netlist the worst phase margin rose from 54.61 degrees (fs_room) to 58.52 degrees (fs_hot). Every primitive and OTA cell was drawn again and passes DRC and LVS in both configurations.
- **Larger booster capacitors.** The sizing's booster capacitor side went from 3 to 5 um, the fix that the design review names for a margin under 62 degrees. On the same layout before the gate-bus change, 4, 5 and 6 um read 57.0 to 57.3, 58.9 to 59.2 and 60.2 to 60.7 degrees at fs_hot, ff_hot and fs_room. With both changes the worst corner reads 62.51 degrees (ff_hot).

Two other changes were tried and dropped. Turning each booster so that its GC and F pins face the top source lowered GCP's wiring by 2.4 fF but also the margin, from 56.6 to 54.4 degrees at fs_hot, because GCP's capacitance slows the booster, which the margin needs. Drawing the top cascode in 12 fingers of 4.5 um instead of 6 of 9 um left its gate resistance at 0.57 to 0.75 kOhm from GCP (0.70 to 0.78 kOhm in the cell's own extraction with 6 fingers) and the margin at 55.0 degrees at fs_hot, because that resistance sits mostly in the gate bus and not in the fingers.

### Figures before and after extraction

The first extracted column is `signoff run signoff/ota.toml` on the commit that laid the OTA out whole (81cc9ae, the layout of e9d4009), and the second the same run on bf00aa9, with the supply feed, the input pads and the pin plan. Both simulate the coarser R-C netlist. The schematic column is `signoff sim ... --schematic` on 81cc9ae, with the same 5 x 5 um booster capacitors.

| Row | Schematic | Extracted, 81cc9ae | Extracted, bf00aa9 | Limit |
|---|---|---|---|---|
| dc_gain | 70.69 dB (ff_hot) | 70.63 dB (ff_hot) | 70.627 dB (ff_hot) | at least 60 |
| unity_gain_frequency | 97.64 MHz (fs_hot) | 89.41 MHz (fs_hot) | 88.828 MHz (fs_hot) | at least 50 |
| phase_margin | 69.10 deg (fs_hot) | 62.49 deg (ff_hot) | 62.516 deg (ff_hot) | at least 60 |
| cmfb_phase_margin | 79.49 deg (ff_hot) | 61.82 deg (ff_hot) | 61.505 deg (ff_hot) | at least 45 (our own) |
| output_range | 1.486 Vpp (ss_hot) | 1.476 Vpp (ss_hot) | 1.4753 Vpp (ss_hot) | at least 1.0 |
| supply_current | 349.58 uA (tt_hot) | 349.38 uA (tt_hot) | 349.99 uA (tt_hot) | at most 400 |
| slew_rate (stretch) | 73.99 V/us (ss_hot) | 72.27 V/us (ss_hot) | 71.314 V/us (ss_hot) | at least 50 |
| input_noise (stretch) | 19.04 nV/rtHz (ss_hot) | 19.76 nV/rtHz (ss_hot) | 19.740 nV/rtHz (ss_hot) | at most 20 |
| offset_sigma (stretch) | 1.290 mV (tt_room, 40 samples) | not measured, one of 40 samples void | 1.2324 mV (tt_room, 40 samples) | at most 2 |
| area (stretch) | | 19,648 um2 | 19,648 um2 | at most 20,000 |
| nominal offset, Magic's netlist and the coarser one | | -0.6525 and -0.0428 mV (e9d4009) | -0.1658 and -0.1126 mV | within 0.1 mV of each other (our own) |
| worst supply drop, VDD and VSS | | 12.416 mV (share) and 3.457 mV (tail), e9d4009 | 1.473 mV (vcp) and 0.970 mV (vcn) | 1 mV (our own) |

Every binding row is met at every corner after extraction, and the mismatch yield row waits for its bench. Worst corner to worst corner, the phase margin loses 6.6 degrees and the CMFB loop 18.0 degrees to extraction, and the input noise at ss_hot is 0.26 nV/rtHz under its stretch limit. On 81cc9ae sample 25 of the offset bench at tt_room was void, because ngspice printed an error from the body of a res_xhigh_po leg (6.4e183 out of range for ^) during source stepping. On bf00aa9 all 40 samples give figures, so the offset row is measured after extraction. The swing bench's operating point is still found only by ngspice's transient fallback at some corners, which signoff notes.

### Wiring and balance

`python -m rombic.checks.wiring ota` reads Magic's netlist (`build/extracted/ota.spice`) against the sizing's budget, each net's wiring being every capacitor between one of its pieces and another net. It counts the cells' own metal too. The figures are `make extract` on bf00aa9, and on 81cc9ae in brackets.

| Net | Wiring (fF) | Budget (fF) |
|---|---|---|
| FP, FN | 89.28, 91.58 (86.34, 86.21) | 25 |
| GCP, GCN | 32.45, 32.66 (31.88, 32.50) | 5 |
| YA, YB, MB of the P booster | 10.68, 10.93, 9.80 (10.52, 10.60, 9.68) | 3 |
| YA, YB, MB of the N booster | 11.12, 10.84, 9.74 (11.09, 10.75, 9.59) | 3 |
| OUTP, OUTN | 62.66, 62.67 (39.21, 39.13) | 15 |
| CMC | 21.33 (20.86) | |

The budget is missed on every net, and most of it is in the cells. In signoff's own extraction of each cell, FP's pieces carry 67.6 fF (the top cascode's middle node 26.8, the share's drain 26.2, the pair's drain 12.7 and the booster's input 1.9), and the routing adds about 22 fF. The outputs gained 23.5 fF each, because they now run from the bottom edge to the sinks, the top sources, the bridges and the resistors' lower ends. The budget is our own, and every binding row is met with this wiring, so the miss is listed in `tests/misses` as `check-wiring:ota`, as the booster tile's is.

The mirrored nets carry this much wiring on each side (bf00aa9, 81cc9ae in brackets).

| Pair | P side (fF) | N side (fF) | Difference (fF) | Difference (%) |
|---|---|---|---|---|
| FP and FN | 89.28 | 91.58 | 2.30 (0.13) | 2.5 (0.1) |
| GCP and GCN | 32.45 | 32.66 | 0.21 (0.62) | 0.6 (1.9) |
| OUTP and OUTN | 62.66 | 62.67 | 0.01 (0.08) | 0.0 (0.2) |
| INP and INN | 23.26 | 22.71 | 0.55 (7.77) | 2.4 (21.4) |
| XP and XN | 30.63 | 30.60 | 0.03 (0.03) | 0.1 (0.1) |
| TBP and TBN | 19.76 | 16.05 | 3.71 (3.56) | 18.8 (19.7) |
| booster YA | 10.68 | 11.12 | 0.44 (0.57) | 4.0 (5.1) |

INP and INN now differ by 0.55 fF, within the plan's balance limit (5 % of the larger or 1 fF). TBP and TBN still differ by 3.71 fF, because the booster tails bring both drains out on one side, and FP and FN by 2.30 fF, under 5 %. The balance check itself comes with the extraction issue.

### Area

The OTA's box is 163.46 x 120.20 um, 19,648 um2 (`ota.area_um2` of `signoff run` on 81cc9ae). It misses our own target of 10,000 um2 by about double and meets the specification's stretch row of 0.02 mm2 (20,000 um2). With the resistors 1.93 um further out at each side it read 20,112 um2, and the first estimate above put it at 20,760 um2 with the resistors as side columns. The 5 um booster capacitors take 443.6 um2 each against 224.2 um2 at 3 um.

### Faults and tests

| Fault | Patch | Fails |
|---|---|---|
| `metal1_spacing_cut` | `tests/faults/metal1_spacing_cut.patch`: the two straps 0.07 um apart | `drc` on `ota` |
| `output_shorted_to_cascode` | `tests/faults/output_shorted_to_cascode.patch`: a metal2 strap in the top cell from the P sink's drain pin (OUTP) down to its upper MID track (XP) | `lvs` on `ota` |

Both are `[[fault]]` entries of `signoff/ota.toml`, each rebuilt with `make layouts`, and `signoff run signoff/ota.toml` on 81cc9ae caught both, in 54 s of its 3 min 24 s. The output short's patch was written again for the supply feed, and `signoff run signoff/ota.toml --only faults` on 460f6ed caught both in 54 s.

`tests/test_ota_layout.py` reads the built GDS. It checks that the top cell's own metal1 has a gap at exactly m1.2 and none under it, between two horizontal edges, that the ten pins are labelled once each on metal2 or metal3 at an edge, with OUTP, INN, INP and OUTN along the bottom and VCM, CMC, CMX and IBIAS along the top in that order and mirrored about the centre line, that no metal of the top cell lies over the input pair's gates, that the top cell places exactly the cells of the schematic's `ota` subcircuit, that every cell placed twice is mirrored about the centre line, and that the built instances are the floorplan's placements with the five shared cells centred. `tests/test_coarse.py` covers the coarser netlist (supply pieces merged in devices, resistors and capacitors, signal nets kept, a capacitor within one supply dropped, a net that only starts like a supply kept, and a continued line, a short element, an unknown element, a missing `.ends` and a netlist without devices or capacitors refused), and runs the offset bench's nominal point on both netlists. `tests/test_supply_drop.py` covers the supply-drop check on small netlists of our own: a drop just inside and just past 1 mV on either supply, two cells with unequal drops in both orders, and a missing netlist, a netlist without its supply ports, an ngspice error and a garbled line, each of which fails. The tests need `make layouts` and `make extract` first, so CI builds and extracts before it tests.

## Common-mode feedback study

The plan left two CMFB sensors open, resistive averaging and two low-threshold sense pairs, and the second review argued that the pairs lose the output common mode at the swing edges. The study runs both through `signoff sim` on the schematic, at every corner of the specification, with the same core and the same error amplifier, so the sense network is the only difference. `make cmfb-study` (`rombic/studies/cmfb_study.py`) writes the variants under `build/study/` from the committed `sizing.toml`, points the configuration at each through its `netlist` entry (`-D netlist=build/study/ota-resistors.spice`) and tabulates what the runs printed. It took 8 min 32 s with `JOBS=5` on 4a1f52e, bridge scan included, and does not run in CI.

| Figure | How it is read |
|---|---|
| gain with the sensor | `ac` bench, `dc_gain_db` |
| gain without the sensor | `ac` bench on a study-only variant whose CMFB tile (the four sense instances) is replaced by an ideal servo that drives CMC from the output common mode (slope 1200, bounded to 0.4 to 1.6 V) |
| common-mode phase margin and crossing | `cmfb` bench |
| common-mode loop gain at the centre and at both edges | `cmfb` bench at 10 Hz, with the outputs at 0 and at -0.5 and +0.5 V of differential output, the edges of the output_range row's 1 V |
| range and common mode at its edges | `swing` bench |
| supply with the tail ratio doubled | `supply` bench at 1.8 V on a variant with the tail mirror at 1:24 |
| spread under mismatch | `signoff sim signoff/ota.toml swing --corner ss_hot --samples 40 --schematic --at gain_floor_db=54`, once per sensor. The `--at` is needed, because the mismatch samples do not take the row's `at` and the deck then has no floor |
| area | the boxes of the error amplifier's primitive cells (`ota_sense` twice, `ota_sense_load`, `ota_sense_tails`), and for the resistive sensor two 4500 um strips at a pitch of 0.56 um (0.35 um wide, 0.21 um apart by Magic's resistor spacing) and two bridges of 5 um with 1.48 um of capm spacing. This is the study's estimate from before the resistor was drawn. The drawn cells are larger (2908.3 um2 for each resistor and 443.6 um2 for each bridge, in the OTA's cells and tiles above) |

The table below is the output of `make cmfb-study` on 71d41b3, at 1.62 V with 1 pF on each output.

| Corner | Sensor | Gain (dB) | Gain without sensor (dB) | CM PM (deg) | CM UGF (MHz) | CM loop gain, centre / low edge / high edge (dB) | Range (Vpp) | CM at edges (V) |
|---|---|---|---|---|---|---|---|---|
| tt_cold | pairs | 80.82 | 81.01 | 76.2 | 45.3 | 33.9 / 13.1 / 13.1 | 1.042 | 0.575, 0.575 |
| tt_cold | resistors | 78.73 | 81.01 | 91.8 | 15.4 | 33.9 / 33.9 / 33.9 | 1.855 | 0.754, 0.754 |
| tt_room | pairs | 80.71 | 80.90 | 69.1 | 46.4 | 35.6 / 18.6 / 18.6 | 0.994 | 0.620, 0.620 |
| tt_room | resistors | 78.39 | 80.90 | 88.3 | 16.6 | 35.6 / 35.5 / 35.5 | 1.687 | 0.767, 0.767 |
| tt_hot | pairs | 80.04 | 80.21 | 65.3 | 45.2 | 36.3 / 20.7 / 20.7 | 0.963 | 0.660, 0.660 |
| tt_hot | resistors | 77.67 | 80.21 | 86.3 | 16.6 | 36.3 / 36.1 / 36.1 | 1.538 | 0.776, 0.776 |
| ss_cold | pairs | 80.59 | 80.89 | 88.3 | 28.7 | 28.6 / 4.9 / 4.9 | 0.972 | 0.562, 0.562 |
| ss_cold | resistors | 78.77 | 80.89 | 96.2 | 8.7 | 28.6 / 28.6 / 28.6 | 1.736 | 0.728, 0.728 |
| ss_room | pairs | 80.53 | 80.82 | 77.2 | 36.9 | 32.5 / 12.0 / 12.0 | 0.908 | 0.606, 0.606 |
| ss_room | resistors | 78.50 | 80.82 | 93.0 | 12.1 | 32.5 / 32.4 / 32.4 | 1.597 | 0.749, 0.749 |
| ss_hot | pairs | 79.86 | 80.18 | 72.1 | 38.0 | 33.7 / 16.0 / 16.0 | 0.862 | 0.645, 0.645 |
| ss_hot | resistors | 77.78 | 80.18 | 90.8 | 13.0 | 33.7 / 33.5 / 33.5 | 1.456 | 0.760, 0.760 |
| ff_cold | pairs | 80.81 | 80.94 | 69.5 | 54.4 | 36.3 / 19.1 / 19.1 | 1.105 | 0.584, 0.584 |
| ff_cold | resistors | 78.41 | 80.94 | 87.5 | 20.3 | 36.3 / 36.2 / 36.2 | 1.923 | 0.768, 0.768 |
| ff_room | pairs | 80.66 | 80.78 | 63.7 | 52.3 | 37.4 / 22.2 / 22.2 | 1.073 | 0.632, 0.632 |
| ff_room | resistors | 78.02 | 80.78 | 84.4 | 20.3 | 37.4 / 37.3 / 37.3 | 1.741 | 0.778, 0.778 |
| ff_hot | pairs | 79.96 | 80.03 | 60.1 | 50.0 | 38.0 / 22.2 / 22.2 | 1.079 | 0.679, 0.679 |
| ff_hot | resistors | 77.26 | 80.03 | 82.3 | 19.9 | 38.0 / 37.8 / 37.8 | 1.591 | 0.789, 0.789 |
| sf_cold | pairs | 80.17 | 80.38 | 78.1 | 45.4 | 34.3 / 15.7 / 15.7 | 1.018 | 0.566, 0.566 |
| sf_cold | resistors | 78.22 | 80.38 | 91.6 | 15.6 | 34.3 / 34.3 / 34.3 | 1.832 | 0.745, 0.745 |
| sf_room | pairs | 80.15 | 80.37 | 71.6 | 47.0 | 36.0 / 20.6 / 20.6 | 0.975 | 0.613, 0.613 |
| sf_room | resistors | 77.97 | 80.37 | 88.5 | 16.9 | 36.0 / 36.0 / 36.0 | 1.670 | 0.758, 0.758 |
| sf_hot | pairs | 79.57 | 79.81 | 67.9 | 45.8 | 36.7 / 22.1 / 22.1 | 0.941 | 0.652, 0.652 |
| sf_hot | resistors | 77.32 | 79.81 | 86.7 | 16.8 | 36.7 / 36.5 / 36.5 | 1.526 | 0.767, 0.767 |
| fs_cold | pairs | 81.33 | 81.52 | 77.3 | 39.4 | 31.9 / 8.5 / 8.5 | 1.047 | 0.578, 0.578 |
| fs_cold | resistors | 79.11 | 81.52 | 93.6 | 13.0 | 31.9 / 31.9 / 31.9 | 1.849 | 0.756, 0.756 |
| fs_room | pairs | 81.12 | 81.27 | 67.9 | 43.3 | 34.4 / 15.5 / 15.5 | 0.998 | 0.623, 0.623 |
| fs_room | resistors | 78.69 | 81.27 | 88.9 | 15.4 | 34.4 / 34.4 / 34.4 | 1.685 | 0.773, 0.773 |
| fs_hot | pairs | 80.26 | 80.34 | 62.7 | 43.5 | 35.6 / 19.1 / 19.1 | 0.992 | 0.670, 0.670 |
| fs_hot | resistors | 77.82 | 80.34 | 85.8 | 16.1 | 35.6 / 35.5 / 35.5 | 1.539 | 0.788, 0.788 |

| Sensor | Sense network area (um2) | Supply at 1.8 V, tail ratio doubled, tt cold / room / hot (uA) | Mismatch samples under 1 Vpp |
|---|---|---|---|
| pairs | 311 | 400.2 / 423.7 / 438.4 | 40 of 40 |
| resistors | 5435 | 400.2 / 423.7 / 438.4 | 0 of 40 |

| Sensor | Figure | Least | Mean | Sigma | Greatest |
|---|---|---|---|---|---|
| pairs | range_vpp | 0.777 | 0.859 | 0.0325 | 0.924 |
| pairs | cm_low_edge_v | 0.620 | 0.647 | 0.0104 | 0.668 |
| pairs | cm_high_edge_v | 0.628 | 0.648 | 0.0091 | 0.665 |
| resistors | range_vpp | 1.349 | 1.445 | 0.0317 | 1.510 |
| resistors | cm_low_edge_v | 0.734 | 0.758 | 0.0090 | 0.775 |
| resistors | cm_high_edge_v | 0.734 | 0.758 | 0.0089 | 0.774 |

The two-pair sensor holds the common mode only near the centre. Its pairs run at a gm/Id of 15, so each is nearly switched with its output 0.25 V from VCM, and the common-mode loop gain falls from 29 to 38 dB at the centre to 5 to 22 dB at the edges. The loop's own offset at the centre (the output common mode sits 34 mV under VCM at tt_room) then has almost nothing to correct it, and the common mode falls to 0.56 to 0.68 V at the edges. The lower output comes within reach of its sink and cascode, the gain there falls through the floor, and the range misses 1 Vpp at 9 of the 15 corners without any mismatch (0.862 Vpp at ss_hot). Under mismatch at ss_hot every one of the 40 samples misses, between 0.777 and 0.924 Vpp. The second review's case is therefore real, and larger than its hand estimate, because the shift comes from the loop's systematic offset as well as from mismatch.

The resistive sensor averages the outputs linearly, so its loop gain at the edges is within 0.2 dB of the centre and the common mode at the edges stays between 0.728 and 0.789 V. Its range is 1.456 Vpp or more at every corner, and under mismatch at ss_hot its 40 samples read 1.349 to 1.510 Vpp with the common mode at both edges between 0.734 and 0.775 V (sigma 9 mV). It costs 2.1 to 2.8 dB of gain against the core alone (worst 77.26 dB at ff_hot, where the resistors are at their low corner), about 5100 um2 of resistor and bridge area, and about 117 fF on each output (the `slew` check below reads 168.8 fF on each output node against 51.5 fF with the pairs). Its common-mode loop crosses at 8.7 to 20.3 MHz, lower than the pairs' 28.7 to 54.4 MHz, with 82 to 96 degrees of phase margin. The doubled tail reads the same 400.2, 423.7 and 438.4 uA with both sensors, because the share runs out of headroom before either loop matters.

We chose the resistive sensor, because the two-pair sensor loses the output range at 9 corners without mismatch and in every mismatch sample, and the resistive sensor keeps at least 1.349 Vpp in all of them. `rombic/sizing/ota.py` names the choice (`SENSOR`), and `make sizing` wrote `blocks/ota/sizing.toml` and `doc/ota_sizing.md` again with it. The resistive sensor's error amplifier was first drawn as one pair with both tails (40 uA) in its source. That left the pair's tail node so low at ss_cold that the common-mode loop did not reach 0 dB there, so it is now the same two pairs as the other sensor, both on SM.

The study was run again on the repair against false operating points (`make cmfb-study` with `JOBS=7` on 318c33c, 2 min 38 s), whose benches void a run wherever the output common mode is more than 0.2 V from VCM. The resistive sensor gives figures in every run: its range is 1.443 Vpp or more at the 15 corners, and its 40 mismatch samples read 1.346 to 1.509 Vpp with no void. Its other figures differ from the table above by what the netlist gained since 71d41b3 (junctions, the drawn cells). The two-pair sensor's own common mode leaves the 0.2 V band near the ends of the sweep, at 0.578 to 0.600 V where it first strays, between -0.9 and -1.2 V of sweep, so its `swing` runs are now void at every corner and in all 40 samples, and its `cmfb` runs at fs_cold, sf_cold, ss_cold, ss_room and tt_cold, where the low edge of a 1 V range holds the common mode at 0.551 to 0.584 V. These are the circuit's true points, which the rule cannot tell from false ones, and they lead to the same choice. The supply runs with the tail ratio doubled are void for both sensors, with the output common mode at 0.05 to 0.13 V, because the CMFB share runs out of headroom. The study now lists every void run with its message instead of stopping at the first.

The study was run once more on the resize before layout (`make cmfb-study` with `JOBS=5` on 4a1f52e, 8 min 32 s). Its table now holds each sensor against the budget of the resize instead of the old rule that the sensor cost under 1 dB of gain. The resistive sensor must keep the boosted candidate's 66 dB at its worst corner and a CMFB phase margin of 55 degrees, 10 degrees over our own row, with every run giving figures.

| Sensor | Worst gain (dB) | Worst CM PM (deg) | Budget | Verdict |
|---|---|---|---|---|
| pairs | 81.45 (sf_hot) | 37.5 (ff_hot), 2 void | 66 dB, 55 deg | misses |
| resistors | 70.69 (ff_hot) | 79.7 (ff_hot) | 66 dB, 55 deg | meets |

The resistive sensor meets it at 5.83 MOhm with 2 um bridges. Its 40 mismatch samples at ss_hot (the seed that CI uses) read 1.418 to 1.530 Vpp with the common mode at both edges between 0.754 and 0.781 V, and none is void, so the resistance was fixed on this run. With the share then drawn in two rows, every sample draws its mismatch anew, and the same 40 samples on 2df56e3 (`signoff sim signoff/ota.toml swing --corner ss_hot --samples 40 --at gain_floor_db=54 --schematic`) read 1.4354 to 1.5279 Vpp with the common mode at both edges between 0.752 and 0.781 V, again with no void. The two-pair sensor now has the larger share's 1.1 pF on CMC as well, and its margin falls to 37.5 degrees at ff_hot. Its `swing` runs stay void everywhere. The supply runs with the tail doubled are void for both sensors, as before (The resize before layout, above, gives their currents). The bridge scan of the same run is in the section on the resize.

## Sizing

### The lecture's design example

Our sizing starts from the folded-cascode design example of Analog Integrated Circuits, Lecture 36 (slides "Design Example", "Optimum VICM" and "DC gain"). `rombic/sizing/lecture.py` writes its chain as plain functions, from the 9 mW budget to branch currents, from the overdrive split to the output levels and the common modes, and from there to W/L, gm, rds, r_up, r_down and the DC gain. `python -m rombic.sizing.lecture` prints the chain beside the slide's figures, and `tests/test_lecture.py` holds each figure to the slide's rounding.

| Figure | Computed | Slide |
|---|---|---|
| W/L of M9, M10 | 400 | 400 |
| W/L of M3, M4 | 312.5 | 313 |
| W/L of M5 to M8 | 277.8 | 278 |
| W/L of M1, M2 | 400 | about 400 |
| gm1 | 6 mS | 6 mS |
| gm3, gm4 | 3.75 mS | 3.8 mS |
| rds1 = rds5..8 | 13.33 kOhm | 13.3 kOhm |
| rds3 = 2 rds9 | 6.667 kOhm | 6.67 kOhm |
| r_up | 66.67 kOhm | 66.5 kOhm |
| r_down | 8.889 MOhm | 8.8 MOhm |
| DC gain | 397 | about 400 |

The slide states gm of M5 to M8 as 50 mS, and the spoken text agrees, but 2I/Vov gives 0.75 mA / 0.15 V = 5 mS, ten times less. The chain follows the slide by default, because the slide's r_down and gain follow from 50 mS. With 5 mS, r_down falls to 0.889 MOhm and the gain to 372, which still leaves r_up as the limit. The test prints both. r_up and r_down use the lecture's gm rds r form. The full form, rds + (1 + gm rds) r, gives 76 kOhm for r_up, because gm3 rds3 is only 25.

### Operating-point sweeps

The OTA is sized from gm/Id tables of our own. `make lut` (`rombic/sizing/sweeps.py`) runs one ngspice deck per corner of the locked specification, with the models from the kit's combined library. Only the process and the temperature of a corner enter the tables, since the supply is swept as VDS. Each deck holds one single-finger device per flavour, L and VSB, all on shared gate and drain sources, and sweeps VGS (outer) and VDS (inner) with `.dc`. PMOS devices hang below their grounded source on mirrored sources, so every axis is a magnitude. The corners are shared among the cores, and every run keeps to one thread and its own folder under `build/lut/run/`.

| Axis | Points |
|---|---|
| L | 0.15, 0.18, 0.25, 0.35, 0.5, 0.75, 1, 1.5, 2, 3, 4 um (pfet_01v8_lvt from 0.35 um) |
| VGS | 0 to 1.8 V in 25 mV steps |
| VDS | 0 to 1.8 V in 50 mV steps |
| VSB | 0, 0.2, 0.4, 0.6, 0.8 V |

The devices are 10 um wide with the kit's schematic default of 0.29 um of diffusion on each side, and the tables hold every figure per um of width. Fingers from 7 um up fall in the same model bins, so the OTA's fingers should stay in that range or be checked against a direct run. Each point keeps id, gm, gds, gmb, vth and vdsat as the model reports them, and three capacitances. The model's own cgg, cgd and cdd are intrinsic only, so we add the overlap parts (cgso, cgdo) and the drain junction (capbd): cgg is the total gate capacitance, cgd the gate-drain (Miller) capacitance, and cdd the total drain capacitance. The tables are written as `build/lut/FLAVOUR/CORNER.npz` and never committed. Three timed builds of `make lut` from an empty `build/lut/`, pinned to two cores, took 103, 107 and 111 s of wall time and about 190 s of CPU time each, against a budget of 3 minutes.

ngspice 45 on our machines starts two OpenMP threads for the device evaluation unless `num_threads` is set, and it ignores OMP_NUM_THREADS. When two runs shared two cores, their spinning threads stretched an 8 s sweep to between 47 and 110 s. Every run folder therefore gets a `.spiceinit` with `set num_threads=1`, in the sweeps and in `rombic/ngspice.py` alike. The sweeps also take the kit's `ngbehavior=hsa` and `ng_nomodcheck`, which cut the model loading from about 5 to 3.3 s per run.

`rombic/sizing/lut.py` looks the tables up. `Table.load(flavour, corner)` opens one table, `value()` interpolates one figure, and `vgs_for_density()`, `vgs_for_gm_id()` and `size()` return the VGS and width for a current density or for a current and a gm/Id. Interpolation is linear in log L, VSB and VDS. Along VGS it is geometric for id, gm, gds and gmb, which grow near exponentially in weak inversion, so the inverse lookups return exactly the forward values. gm/Id is inverted only on the falling side of its peak. A request outside the grid stops with the variable and the range it missed (for example `L = 4.001 um is outside ... which covers 0.15 to 4 um`).

### Checks on the tables

`tests/test_lut_hand_checks.py` compares the tables with a second simulation and with the square law, on a tt_room sweep that the tests build themselves.

| Check | Agreement |
|---|---|
| one grid point per flavour (L = 1 um, VDS = 0.6 V, VSB = 0.2 V) against a direct `.op` of the same device, biased 0.3 V (NMOS) or 1.8 V (PMOS) above ground | id, gm, gds, gmb, vth and vdsat within 1e-4 |
| the same points against AC currents at each terminal | gm, gds and gmb within 0.5 %, cgg, cgd and cdd within 1.3 % |
| strong inversion at L = 4 um, VDS = 1.2 V | gm within 16 % of 2 Id / Vov at 0.25 and 0.5 V of overdrive, and Id 3.5 to 4.4 times larger at twice the overdrive |
| gate capacitance at L = 4 um from the kit's toxe (4.148 and 4.23 nm) | 7 and 4 % above 2/3 W L Cox in saturation, 7 and 9 % below W L Cox in triode (nfet_01v8, pfet_01v8) |

The figures were read from the tables of the timed `make lut` runs below.

### What the tables give

`make lut` prints, for each flavour at L = 1 um and VDS = 0.3 V, the figures below. The plan's table of gate-source voltages (W/L 10/1, VDS 0.3 V) is repeated beside them.

| Flavour | VGS at 0.5 uA/um, tt_room (plan) | gm/Id, gm/gds there | VGS at 0.5 uA/um, worst cold corner (plan) | gm/Id, gm/gds there | VGS at 2 uA/um, ss_cold (plan) |
|---|---|---|---|---|---|
| nfet_01v8 | 0.618 V (0.62) | 19.6 /V, 115 | 0.689 V at fs_cold (0.69, fs -40 C) | 22.7 /V, 122 | 0.748 V (0.75) |
| nfet_01v8_lvt | 0.508 V (0.51) | 19.9 /V, 75 | 0.580 V at fs_cold (0.58, fs -40 C) | 23.0 /V, 74 | 0.642 V |
| pfet_01v8 | 1.113 V (1.11) | 13.0 /V, 133 | 1.256 V at sf_cold (1.26, sf -40 C) | 15.6 /V, 166 | 1.344 V (1.34) |
| pfet_01v8_lvt | 0.589 V (0.59) | 11.6 /V, 31 | 0.836 V at sf_cold (0.84, sf -40 C) | 14.6 /V, 40 | 0.907 V |

The worst cold corner is the one with the highest VGS. For NMOS it is fs, not ss. The combined library's header calls fs fast N and slow P, but its fs parameters raise the nfet_01v8 threshold by 27 mV and lower its mobility and saturation velocity, while ss raises the threshold by only 15 mV. The same holds the other way round for PMOS at sf. Headroom studies must therefore take fs for the NMOS side and sf for the PMOS side, besides ss.
