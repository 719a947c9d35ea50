# lift_biquad layout

The layout of lift_biquad is drawn by Magic Tcl scripts in layout/, with the kit's device generators for every transistor, resistor and capacitor. `make layout` runs them under the kit's magicrc and writes build/layout/lift_geomean, lift_output and lift_biquad (.mag and GDS), adds the resistor layers that Magic leaves out (layout/fix_gds.py), builds the LVS reference build/netlist/lift_biquad.spice and draws doc/lift_biquad_layout.png. lift_geomean is drawn once and placed twice in the same orientation, so both cells are alike. lift_output is the third subcell. The state capacitors, lead resistors and preset switches are drawn in the top cell.

![lift_biquad layout](../lift_biquad_layout.png)

## Drawing method

Every cell is a stack of bands. A band is one row of upright devices inside its own tap ring, with a channel of metal3 tracks below the row for the gates (and a resistor's lower end) and a channel above it for drains and sources (and a resistor's upper end). Each terminal leaves its device on metal2 and meets the track of its net through via2. The tracks of one net meet on that net's metal4 trunk, and the ports are labelled on the trunks at the top edge. Metal5 and TopMetal1 carry only the MIM capacitors and their straps, which join their trunks through via4. In the top cell the subcells' port trunks continue on metal4 into one channel over the cells.

The order of the trunks, and of the tracks in a channel, is given in each script. Each "-" there leaves one pitch empty. The pitch is 0.7 um. Tracks are drawn at the minimum metal3 width (0.2 um). Trunks are 0.3 um wide, except those of the averager outputs and the state nets, which are 0.2 um. The diode-connected averager devices (Ma3) join their drain to their own gate on metal3 just below the device, so the averager outputs need no track in the channel above the input row. The averager outputs (xyp, yp, xyn, yn) have the trunks nearest the rows, with two empty pitches between them in the trunks and in every channel. The state nets are spaced the same way: vp, vn and iout of lift_geomean, v2 and vout of lift_output, and u, v1, v2 and vout in the top cell. ix and ibias of lift_geomean, and i0a, i0b, ib_q1 and ib_q2 in the top cell, have empty pitches between them too, because ix (i0a, i0b) carries the dominant pole of the X follower loop.

nmos bands sit in the substrate inside a ptap ring tied to vss. lift_output's quad band is as tall as its 25.5 um degeneration resistors, so it also has a ptap column, 0.5 um wide and 20 um tall, beside the replica sink in the middle of its row, tied to vss through its own track; it keeps every part of that sink's N+ diffusion within 20 um of a substrate tie (LU.b). pmos bands sit in one nwell for each band with an ntap ring tied to vdd. vss is the only net that taps the substrate, and every well is tied inside the block, as a LEF CLASS BLOCK needs.

## Floorplan

From left to right, lift_biquad contains the trunks of the supply, bias and output nets, lift_output and the two lift_geomean cells. Over lift_output stand the capacitor arrays (C1 below C2), clear of lift_output's port wires, and above them one band with the preset switches and the lead resistors. That band is at the height of the degeneration resistors of cell 1 and next to its left edge. The state nets (settle, u, v1, v2, c1, c2) have their own trunks just left of this band, so their tracks stay short. The top plates' straps run right on metal5 to the c1 and c2 trunks, the bottom plates' straps left to vss. The port channel runs along the top.

lift_geomean is built from the bottom up: output sinks and the X follower, bias mirrors with the cascode-bias diodes, the averager tails (two rows), the averager inputs, the translinear units, the averager loads with the pmos biases, the output mirror, and the degeneration resistors on top. Its four capacitors stand left of the trunks, each level with the devices of its node: Cfx at the foot by the X follower, Ccn by the nmos cascodes and their bias diode, Cib between the two rows of tails, and Ccp by the pmos cascodes. lift_output is built from the bottom up: two rows of output sinks with the tail and bias mirrors, the DDA input quad with the replica follower and Rz, the DDA loads with the output source, and the replica current source. Cnd and Cc are on its left.

| Block | Size (um) | Matching |
|---|---|---|
| lift_biquad | 579.6 x 336.8 | both geomean cells from one drawing, same orientation |
| lift_geomean (twice) | 182.7 x 315.6 | see the rows below |
| averager inputs (16 and 2 dummies) | one row | the four averagers interleaved about one centre (pm 1, pr 1, pm 2, pr 2, nm 1, nr 1, nm 2, nr 2, then mirrored) |
| averager tails (16 and 4 dummies) | two rows | each row common centroid for the four averagers (pm, pr, nm, nr, nr, nm, pr, pm) |
| bias diodes (4) | one row | side by side with the pbias and vcp copies of the same size |
| translinear units (8 and 2 dummies) | one row | common centroid: xyp0 yn0 xyn0 yp0 yp1 xyn1 yn1 xyp1 |
| averager loads (8 and 2 dummies) | one row | mirror pairs about the row centre |
| output mirror (8 halves, 4 cascodes and 2 dummies) | one row | halves ab bb obb oab, cascodes oac obc bc ac, halves oab obb bb ab, so the mirror halves are common centroid about the cascodes |
| output sinks (2 and 2 dummies) | one row | Mndb and Monb between dummies of their size, the cascodes beside them |
| degeneration rhigh (8) | one row | side by side in the averager order |
| lift_output | 192.4 x 122.6 | DDA quad common centroid (a1 b1 b2 a2) with dummies and the two degeneration rhigh in the same row, the eight tail sinks in a band of their own, a ptap column beside the replica sink, replica diodes spread among the 17 source units |
| C1, C2 | 38.9 x 38.9 each | four 18.25 um cap_cmim units in parallel for each, same orientation, bottom plates on vss |
| lead resistors and preset switches | one band | lead resistors side by side, in the same orientation as the degeneration |

The area of lift_biquad is 195,180 um2 (lift_biquad.area_um2 of `signoff run signoff/lift_core.toml`).

Each mirror device of the output mirror (W = 32 um, L = 1 um) is drawn as two halves of 16 um in parallel, which LVS merges. The nmos cascodes (W = 32 um, L = 1 um) are single fingers: LU.a (20 um from P+ diffusion in an nwell to an ntap) does not bear on them, and every part of them is within the 20 um of LU.b from their ptap ring.

Each state capacitor is one 36.5 um square unit in the netlist (2.0 pF), larger than the 30 um that the generator draws, so it is drawn as four units of 18.25 um whose total area is the same. LVS merges the parallel units.

The lead resistors are rhigh (W = 1 um, L = 5.6 um), the material of the degeneration, whose lag they track.

## LVS reference

build/netlist/lift_biquad.spice is the concatenation of the lift_geomean and lift_output netlists and spice/lift_biquad.spice. The estimated wire loads of the netlists (the Cw_ and cw_ capacitors) are left out, because LVS refuses ideal elements and the extraction replaces them.

## Checks

All figures below are from `signoff run signoff/lift_core.toml` of this version (SIGNOFF PASS), unless another run is named.

| Check | State |
|---|---|
| DRC, the kit's KLayout deck | 0 errors (density is not run on the block, antenna rules are not run) |
| LU.b read for every part of the N+ diffusion | no part farther than 20 um from a ptap (a KLayout reading of build/layout/lift_biquad.gds: N+ Activ in PWell less the ptaps grown by 20 um; it is not part of CI) |
| LVS, Magic extraction and netgen | match |
| pex | 4179 fF of wiring in the extracted netlist (lift_biquad.wiring_fF) |
| planted fault preset_lead_end | caught by lvs |

The planted fault (tests/faults/preset_lead_end.patch) wires the first preset switch to c1, the capacitor end of the lead resistor, instead of v1.

## THD on the extracted layout

benches/thd_core.sp drives lift_biquad alone on its extracted netlist. u comes from a unit-device replica (sg13_lv_nmos W = 1 um, L = 4 um) at 0.76 iref from a pmos mirror, with the 100 kHz tone of 100 mVpp in series with the replica's diode and 1 kOhm of rppd ahead of u. I0 comes from pmos mirror outputs at 0.76 iref, the current of the code nearest 1 MHz. vout is loaded with 1 pF, the averager's first section (rhigh and cap_cmim) and a comparator input device on its tail. THD is computed from the last two periods of a 30 us record by scripts/post.py thd.

| Netlist | typ | slow | fast | slow_hot | fast_cold | Run |
|---|---|---|---|---|---|---|
| extracted layout | 0.185 % | 0.209 % | 0.190 % | 0.271 % | 0.152 % | `signoff sim signoff/lift_core.toml thd --corner CORNER` |
| schematic, no wire loads | 0.179 % | 0.222 % | 0.180 % | 0.256 % | 0.151 % | `signoff sim signoff/lift_core.toml thd --corner CORNER --schematic` |

The limit is 2.0 % at every corner.

## Small-signal response of the extracted core

These figures are from benches/biquad.sp with `signoff sim` on a configuration equal to signoff/lift_core.toml with that bench added, once on the extracted layout and once with `--schematic` (the netlist without wire loads). f0_low and f0_high are at I0 = 0.16 iref and 3.34 iref.

| Figure | typ schematic | typ extracted | slow schematic | slow extracted | fast schematic | fast extracted |
|---|---|---|---|---|---|---|
| f0_mhz | 0.882 | 0.887 | 0.819 | 0.838 | 0.918 | 0.904 |
| f3db_ratio | 1.241 | 1.252 | 1.213 | 1.228 | 1.261 | 1.278 |
| peaking_db | 0.70 | 0.83 | 0.63 | 0.78 | 0.75 | 0.88 |
| f0_low_mhz | 0.398 | 0.404 | 0.339 | 0.351 | 0.444 | 0.442 |
| f0_high_mhz | 1.559 | 1.569 | 1.519 | 1.548 | 1.499 | 1.487 |

f0 of the extracted core is within 2.5 % of the schematic (higher at typ and slow, lower at fast), and f3db_ratio is 0.011 to 0.017 higher. Wiring raises f3db_ratio on some nets and lowers it on others. Copies of the extracted netlist with the wiring of one group of nets removed (typ) showed the following.

| Wiring removed | f0_mhz | f3db_ratio |
|---|---|---|
| none | 0.897 | 1.277 |
| v1 | 0.923 | 1.297 |
| v2 | 0.931 | 1.265 |
| v1 to v2 coupling tripled | 0.889 | 1.263 |
| u | 0.899 | 1.283 |
| vout | 0.898 | 1.275 |
| c1 and c2 | 0.905 | 1.281 |
| averager outputs of both cells | 0.918 | 1.215 |
| averager outputs of cell 2 | 0.904 | 1.245 |

These copies were made from the layout before the tails were widened and before the tracks were narrowed. Wiring on v1 and the coupling between v1 and v2 lower f3db_ratio, and wiring on v2 raises it, as Q of the loop grows with the square root of the ratio of the capacitance on v2 to that on v1. The averager outputs set f3db_ratio most. With their 21 to 22 fF removed from the extraction of the layout before the I0 nets were spaced, f3db_ratio at typ is 1.203, below the schematic, because the wiring on the averager sources lowers it.

The extracted wiring on the main nets is listed below against the schematic's estimates (from build/extracted/lift_biquad.spice of `signoff extract signoff/lift_core.toml lift_biquad`).

| Net | Estimate | Extracted |
|---|---|---|
| v1 | 15 fF | 102 fF (20 fF of it to v2) |
| v2 | 20 fF | 152 fF |
| u | 10 fF | 48 fF |
| vout | 10 fF | 97 fF |
| c1, c2 (between lead resistor and capacitor) | none | 23, 21 fF |
| i0a, i0b | 10 fF | 76, 84 fF |
| averager outputs xyp, yp, xyn, yn | 5 fF | 21 to 22 fF |
| na, nb | 10 fF | 61 fF |
| vx | 5 fF | 78 fF |

In the first drawing of this netlist, with the state nets' trunks at the left edge and one empty pitch between them, v1 had 207 fF, v2 274 fF, u 135 fF, vout 134 fF and each averager output 27 to 29 fF.

## Failures met

- Magic read a device cell left in its working folder by an earlier run instead of generating it. The make rule empties build/layout before every run.
- DRC M4.d (Metal4 area): a trunk with one track was only a via's size. Every trunk is at least 0.5 um long.
- DRC Cnt.c and Cnt.g2 on the tap rings: the tap contacts were painted without diffusion around them. Each ring is drawn as diffusion with its contacts 0.1 um inside.
- DRC TV1.d (TopMetal1 enclosure of TopVia1): the top-plate strap was 2 um wide around a 1.4 um via. The strap is 3 um wide with a 1.2 um via in its middle.
- LVS found no rhigh and no rppd: Magic writes them without EXTBlock (111/0), and rhigh without nSD (7/0). layout/fix_gds.py adds both over the resistor's poly grown by 0.18 um.
- LVS of lift_biquad still found no resistor inside the subcells: in a hierarchy Magic writes pSD in the parent cell, and a resistor cell read back without it is no resistor. layout/fix_gds.py adds pSD to the resistor cells too.
- f3db_ratio of the extracted core was 1.453 at typ (peaking 2.23 dB) with the tracks and trunks in alphabetical order, against 1.253 on the schematic. Lowering the wiring of groups of nets in copies of the extracted netlist showed that the averager outputs set it (about 50 fF each, against 5 fF estimated). v1, v2 and u were spaced apart first (1.418, with a 1.0 um pitch). The averager outputs' trunks were then moved next to the rows (1.365), spaced apart (1.361), and spaced apart in every channel too, which gave 27 to 29 fF on each and 1.296. The pitch is back at 0.7 um with these gaps (1.276, and 1.280 in the final floorplan of the first netlist).
- DRC M3.b after the gaps in the channels: a band counted no tracks for the gaps, so its gate channel ran into the band below. The band now counts them.
- DRC LU.a after that fix: gaps were counted in every band, which made some channels taller and put the middle of the 16 um pmos rows more than 20 um from their ntap. A gap is now counted and left only after a net that the channel holds.
- LVS shorted C2 to vss when the two arrays stood side by side over lift_output: the straps of the right-hand array crossed the bottom plate of the other on metal5. The arrays are stacked, so no strap crosses the other array.
- DRC LU.a in 8 places with the pmos mirror devices of the reworked circuit (W = 32 um) drawn as single fingers: the middle of the row was more than 20 um from the ntap ring. Each is drawn as two 16 um halves in parallel.
- The planted fault applied only with fuzz after the lead resistors' length changed next to the patched line. The patch was made again against the current script.
- f0 of the extracted core was 4.7 % below the schematic at typ (0.857 against 0.899 MHz) in the first drawing of the reworked circuit, with 207 fF on v1 and 274 fF on v2. Two empty pitches around vp, vn and iout in lift_geomean, around v2 in lift_output and around the state nets in the top cell gave 0.881 MHz (f3db_ratio 1.249). The state nets then got their own trunks beside the preset band, which took v1 to 110 fF and v2 to 159 fF and f0 to 0.897 MHz.
- A second "-" in a channel order left no second empty track, because a gap cleared the channel's record of the last net. Every "-" after a net that is present now leaves a track.
- f3db_ratio rose from 1.249 to 1.277 at typ with that move, because v1 lost more wiring than v2 and the coupling between them fell from 50 to 25 fF (see the table of removed wiring). A second empty pitch in the channels around the averager outputs gave 1.272. Tracks at the minimum metal3 width took the averager outputs from 26.4 to 25.2 fF, which gave 1.256 (after the tails were widened to W = 2 um, 1.271 before the change).
- Every trunk at the minimum metal4 width removed another 205 fF of wiring, but raised f3db_ratio at typ from 1.256 to 1.267 and lowered f0 by 1.3 %. The averager source nodes (s1 to s4, about 60 fF each) lost 8 fF each, and that capacitance across the degeneration resistors gives the pairs a lead near f0. Only the trunks of the averager outputs and the state nets are narrow.
- Trunks of 0.2 um for the averager outputs and the state nets, and the diode joint of Ma3, took the averager outputs to 21 to 22 fF and f3db_ratio at typ to 1.252.
- i0a and i0b carried 143 and 157 fF, 40 fF of it to ib_q1 and ib_q2 next to them, on top of the 0.5 pF of Cfx that sets the X follower's loop. Empty pitches between ix and ibias in lift_geomean and between the I0 and bias nets in the top cell took them to 76 and 84 fF. f0 and f3db_ratio did not move.
- LU.b, read for every part of the N+ diffusion as the rule is written: the replica sink (W = 1 um, L = 4 um) in the middle of lift_output's quad band was up to 23 um from the band's ptap ring, because the band is as tall as its 25.5 um resistors. The kit's deck passed it, as it judges a diffusion shape by its nearest part. A ptap column beside the sink brings every part within 20 um.
