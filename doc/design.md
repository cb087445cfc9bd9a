# RombicCells design notes

## Transistor rows

Every matched primitive is drawn by one row engine (`rombic/row.py`). A pattern string names one gate per letter, for example `DABBAD` for a common-centroid pair or `DAABBAABBD` for an interdigitated one. The two devices of a row share their source, so a change of device along the row falls on a source column and two fingers of one device meet on their drain. This is why the interdigitated pair alternates in runs of two fingers (`AABB`) and why `ABAB` is refused. End dummies (`D`) have their gate on the rail and both diffusions on the net of the column they share, which makes them shorted dummies in the layout and in the netlist alike.

The row is drawn bottom to top as follows.

| Level | Layer | Contents |
|---|---|---|
| substrate tap | psd or nsd, locali, metal1 | the rail (VSS for NMOS, VDD for PMOS), with the dummy gates tied down to it on locali |
| dummy pads | poly, locali | one poly pad per run of end dummies, with a contact per dummy |
| lower gate bus | poly, locali, metal1 | gates of the second device, brought out on a metal1 strip |
| diffusion | ndiff or pdiff, locali, metal1 | one contact column between every two gates, each with a metal1 strap |
| upper gate bus | poly, locali | gates of the first device, brought out on locali to a metal1 pad past the row end |
| tracks | metal2 | one track per source or drain net, joined to its straps by via1 |

The contacted poly pitch is L + 0.28 um (licon.1 and twice licon.11). PMOS rows sit in one n-well that encloses the diffusion and the n-tap by 0.18 um. The template (`pair.spice.j2`) writes one kit device per drawn finger from the engine's own finger list, so the schematic cannot drift from the layout, and no subcircuit of ours carries a multiplier.

## Pair cells

| Cell | Device | W per finger (um) | L (um) | Fingers per device | Design current per half (uA) |
|---|---|---|---|---|---|
| interdigitated_pair_1 | nfet_01v8 | 4 | 1 | 8 | 40 |
| interdigitated_pair_2 | nfet_01v8_lvt | 0.5 | 0.15 | 2 | 5 |
| interdigitated_pair_3 | pfet_01v8 | 2 | 0.5 | 6 (m = 3) | 20 |
| common_centroid_pair_1 | nfet_01v8 | 5 | 1 | 8 | 50 |
| common_centroid_pair_2 | nfet_01v8 | 1 | 0.15 | 2 | 10 |
| common_centroid_pair_3 | nfet_01v8_lvt | 2 | 0.5 | 4 (m = 2) | 20 |

The first set of each kind is close to the OTA's input pair. The pair bench (`benches/pair.sp`, written by `benches/pair.py`) holds each cell's source at AC ground, sets the tail to twice the design current and drives both gates with the same signal, so each drain's AC current is the gm of its half. Its arithmetic was checked on schematic pairs whose halves differ only in finger count (10 and 11), where the hand value is 1 / 10.5 = 9.524 % in either order (`tests/test_pair_bench.py`).

On the extracted netlists the worst mismatch is 0.495 % (interdigitated_pair_2 at ff_cold, `signoff run signoff/primitives.toml`). That cell has a single contact in each 0.5 um column, so each source column reaches the port through about 430 ohms. An operating point added to signoff's tt_room run of the pair bench shows the two halves of the extracted cell carrying 4.994 and 5.006 uA, and the source network that Magic's resistance extraction builds differs between them (one dummy's source node joins the port through 152 ohms, while the other dummy's two nodes join it through 233 and 433 ohms).

## Centroid check

A common-centroid row is only as good as its finger order, and R-C extraction cannot see a broken centroid, so we read the written layout back. `make check-centroid` (`rombic/checks/centroid.py`) opens each matched cell's GDS with KLayout's `klayout.db`, takes every gate as poly over diffusion, and follows each gate's poly through licon1, li1, mcon and the metals to the port label on it. The gates on one labelled net form one device, and the device's centroid is the area-weighted mean of its gate centroids, computed exactly. A gate on an unlabelled net, a net with two labels, a device with no gate and an unreadable GDS all fail the check.

The cells and their devices come from the generators. A primitive module names its matching kind (`MATCHING`), and the gate nets are read from the row that the generator draws, so the check follows the layout's own source. Each kind has its own requirement on the difference of the two centroids.

| Kind | Along the row (x) | Across the row (y) |
|---|---|---|
| common centroid | at most 0.215 um | at most 0.215 um |
| interdigitated | at most two gate pitches, measured in the layout | at most 0.215 um |

The 0.215 um is half the kit's smallest contacted poly pitch of 0.43 um (poly.1a, licon.1 and twice licon.11), which is tighter than half the pitch of any of our rows. The interdigitated pair is matched in one dimension only. Its runs of two fingers put the two centroids exactly two gate pitches apart along the row, so the check holds it to one row and to that spacing, and a longer run (AAAABBBB) fails.

The figures below are from the `make check-centroid` step of `.ci/run` on the commit that added this section, which checks the six pair cells after `make layouts`. All three common-centroid cells read 0 um in both axes, and the interdigitated cells read 2.56, 0.86 and 1.56 um in x (two pitches of 1.28, 0.43 and 0.78 um) and 0 um in y. The centroids of `common_centroid_pair_1` and `interdigitated_pair_1` are compared in `tests/test_centroid.py` with the hand values from the row pitch (L + 0.28 um) and the finger indices, for example 11.52 um and 2.5 um for both devices of `common_centroid_pair_1`.

The planted fault `centroid_broken` (`tests/faults/centroid_broken.patch`) turns the common-centroid unit from ABBA into AABB. In signoff's fault run the check then reports 2.56, 0.86 and 1.56 um in x on `common_centroid_pair_1..3` and fails. The fault entry waits for the line `centroid check FAILED`, because the cell names print the word centroid on a passing run too.

## Common-mode feedback study (not built yet)

The CMFB sensor is chosen in the CMFB study before the OTA layout starts. Besides the corner runs that the plan asks for, the study must run the `swing` bench with mismatch at ss_hot and record the output common mode at both swing edges. A sensor whose common mode leaves the output range there is rejected. The reason is that the two low-threshold pairs are almost fully switched at the edges, so a few percent of top-current mismatch can move the common mode by about 0.12 V at 85 C (hand estimate). Until the study is done this stays on the pending list as `ota:spec:mc_yield`.
