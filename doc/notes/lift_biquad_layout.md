# lift_biquad layout

The layout of lift_biquad is drawn by Magic Tcl scripts in layout/, with the kit's device generators for every transistor, resistor and capacitor. `make layout` runs them under the kit's magicrc and writes build/layout/lift_geomean, lift_output and lift_biquad (.mag and GDS), adds the resistor layers that Magic leaves out (layout/fix_gds.py), builds the LVS reference build/netlist/lift_biquad.spice and draws doc/lift_biquad_layout.png. lift_geomean is drawn once and placed twice in the same orientation, so both cells are alike. lift_output is the third subcell. The state capacitors, lead resistors and preset switches are drawn in the top cell.

![lift_biquad layout](../lift_biquad_layout.png)

## Drawing method

Every cell is a stack of bands. A band is one row of upright devices inside its own tap ring, with a channel of metal3 tracks below the row for the gates (and a resistor's lower end) and a channel above it for drains and sources (and a resistor's upper end). Each terminal leaves its device on metal2 and meets the track of its net through via2. The tracks of one net meet on that net's metal4 trunk at the left of the cell, and the ports are labelled on the trunks at the top edge. Metal5 and TopMetal1 carry only the MIM capacitors and their straps, which join their trunks through via4. In the top cell the subcells' port trunks continue on metal4 into one channel over the cells.

The order of the trunks, and of the tracks in a channel, is given in each script. A "-" there leaves one pitch empty. The averager outputs (xyp, yp, xyn, yn) have the trunks nearest the rows and are kept one pitch apart from each other, and v1, v2 and u are separated in the top cell the same way. The track and trunk pitch is 0.7 um.

nmos bands sit in the substrate inside a ptap ring tied to vss. pmos bands sit in one nwell for each band with an ntap ring tied to vdd. vss is the only net that taps the substrate, and every well is tied inside the block, as a LEF CLASS BLOCK needs.

## Floorplan

From left to right, lift_biquad contains the top-level trunks, lift_output and the two lift_geomean cells. Over lift_output and clear of its trunks stand the capacitor arrays (C1 below C2), whose straps run left on metal5 to the trunks, and above them one band with the lead resistors and the preset switches, at the height of the degeneration resistors of cell 1 and next to its left edge. The port channel runs along the top.

lift_geomean is built from the bottom up: output sinks and the X follower, bias mirrors, the averager tails (two rows), the averager inputs, the translinear units, the averager loads with the pmos biases, the output mirror, and the degeneration and cascode-bias resistors on top. Cfx is on its left. lift_output is built from the bottom up: two rows of output sinks with the tail and bias mirrors, the DDA input quad with the replica follower and Rz, the DDA loads with the output source, and the replica current source. Cnd and Cc are on its left.

| Block | Size (um) | Matching |
|---|---|---|
| lift_biquad | 531.9 x 329.7 | both geomean cells from one drawing, same orientation |
| lift_geomean (twice) | 162.4 x 316.9 | see the rows below |
| averager inputs (16 and 2 dummies) | one row | the four averagers interleaved about one centre (pm 1, pr 1, pm 2, pr 2, nm 1, nr 1, nm 2, nr 2, then mirrored) |
| averager tails (16 and 4 dummies) | two rows | each row common centroid for the four averagers (pm, pr, nm, nr, nr, nm, pr, pm) |
| translinear units (8 and 2 dummies) | one row | common centroid: xyp0 yn0 xyn0 yp0 yp1 xyn1 yn1 xyp1 |
| averager loads (8 and 2 dummies) | one row | mirror pairs about the row centre |
| output mirror (8 and 2 dummies) | one row | mirrors ab bb obb oab and cascodes oac obc bc ac, each group common centroid |
| degeneration rhigh (8), Rcp, Rcn | one row | side by side in the averager order; Rcp is two 88.5 um halves in series |
| lift_output | 185.4 x 88.9 | DDA quad common centroid (a1 b1 b2 a2) with dummies, replica diodes spread among the 17 source units |
| C1, C2 | 38.9 x 38.9 each | four 18.25 um cap_cmim units in parallel for each, same orientation, bottom plates on vss |
| lead resistors and preset switches | one band | lead resistors side by side, in the same orientation as the degeneration |

The area of lift_biquad is 175,373 um2 (lift_biquad.area_um2 of `signoff run signoff/lift_core.toml`).

Each state capacitor is one 36.5 um square unit in the netlist (2.0 pF), larger than the 30 um that the generator draws, so it is drawn as four units of 18.25 um whose total area is the same. LVS merges the parallel units.

The lead resistors are drawn as rppd of W = 1 um and L = 32.5 um, because that is what spice/lift_biquad.spice holds, and LVS compares against it. The architecture asks for the same material as the degeneration (rhigh), which tracks the averagers' lag over temperature. The material is one variable (lead) in layout/lift_biquad_top.tcl.

## LVS reference

build/netlist/lift_biquad.spice is the concatenation of the lift_geomean and lift_output netlists and spice/lift_biquad.spice. The estimated wire loads of the netlists (the Cw_ and cw_ capacitors) are left out, because LVS refuses ideal elements and the extraction replaces them.

## Checks

All figures below are from `signoff run signoff/lift_core.toml` of this version (SIGNOFF PASS), unless another run is named.

| Check | State |
|---|---|
| DRC, the kit's KLayout deck | 0 errors (density is not run on the block, antenna rules are not run) |
| LVS, Magic extraction and netgen | match |
| pex | 4949 fF of wiring in the extracted netlist (lift_biquad.wiring_fF) |
| planted fault preset_lead_end | caught by lvs |

The planted fault (tests/faults/preset_lead_end.patch) wires the first preset switch to c1, the capacitor end of the lead resistor, instead of v1.

## THD on the extracted layout

benches/thd_core.sp drives lift_biquad alone on its extracted netlist. u comes from a unit-device replica (sg13_lv_nmos W = 1 um, L = 4 um) at 0.76 iref from a pmos mirror, with the 100 kHz tone of 100 mVpp in series with the replica's diode and 1 kOhm of rppd ahead of u. I0 comes from pmos mirror outputs at 0.76 iref, the current of the code nearest 1 MHz. vout is loaded with 1 pF, the averager's first section (rhigh and cap_cmim) and a comparator input device on its tail. THD is computed from the last two periods of a 30 us record by scripts/post.py thd.

| Netlist | typ | slow | fast | Run |
|---|---|---|---|---|
| extracted layout | 0.445 % | 0.578 % | 0.618 % | `signoff run signoff/lift_core.toml` |
| schematic, no wire loads | 0.431 % | 0.600 % | 0.590 % | `signoff sim signoff/lift_core.toml thd --corner CORNER --schematic` |

The limit is 2.0 % at every corner.

## Small-signal response of the extracted core

These figures are from benches/biquad.sp with `signoff sim` on a configuration equal to signoff/lift_core.toml with that bench added, once on the extracted layout and once with `--schematic` (the netlist without wire loads). f0_low and f0_high are at I0 = 0.16 iref and 3.34 iref.

| Figure | typ schematic | typ extracted | slow schematic | slow extracted | fast schematic | fast extracted |
|---|---|---|---|---|---|---|
| f0_mhz | 0.906 | 0.849 | 0.834 | 0.793 | 0.971 | 0.897 |
| f3db_ratio | 1.253 | 1.280 | 1.274 | 1.316 | 1.224 | 1.231 |
| peaking_db | 0.73 | 1.01 | 0.78 | 1.13 | 0.56 | 0.75 |
| f0_low_mhz | 0.422 | 0.395 | 0.358 | 0.340 | 0.474 | 0.439 |
| f0_high_mhz | 1.601 | 1.506 | 1.529 | 1.449 | 1.546 | 1.422 |

The layout lowers f0 by 5 to 8 %, which the calibration absorbs. The extracted wiring on the main nets is listed below against the schematic's estimates (from build/extracted/lift_biquad.spice of `signoff extract signoff/lift_core.toml lift_biquad`).

| Net | Estimate | Extracted |
|---|---|---|
| v1 | 15 fF | 211 fF (54 fF of it to v2) |
| v2 | 20 fF | 280 fF |
| u | 10 fF | 140 fF |
| vout | 10 fF | 135 fF |
| c1, c2 (between lead resistor and capacitor) | none | 57, 68 fF |
| i0a, i0b | 10 fF | 155, 169 fF |
| averager outputs xyp, yp, xyn, yn | 5 fF | 27 to 29 fF |
| na, nb | 10 fF | 64 fF |
| vx | 5 fF | 86 fF |

## Failures met

- Magic read a device cell left in its working folder by an earlier run instead of generating it. The make rule empties build/layout before every run.
- DRC M4.d (Metal4 area): a trunk with one track was only a via's size. Every trunk is at least 0.5 um long.
- DRC Cnt.c and Cnt.g2 on the tap rings: the tap contacts were painted without diffusion around them. Each ring is drawn as diffusion with its contacts 0.1 um inside.
- DRC TV1.d (TopMetal1 enclosure of TopVia1): the top-plate strap was 2 um wide around a 1.4 um via. The strap is 3 um wide with a 1.2 um via in its middle.
- LVS found no rhigh and no rppd: Magic writes them without EXTBlock (111/0), and rhigh without nSD (7/0). layout/fix_gds.py adds both over the resistor's poly grown by 0.18 um.
- LVS of lift_biquad still found no resistor inside the subcells: in a hierarchy Magic writes pSD in the parent cell, and a resistor cell read back without it is no resistor. layout/fix_gds.py adds pSD to the resistor cells too.
- f3db_ratio of the extracted core was 1.453 at typ (peaking 2.23 dB) with the tracks and trunks in alphabetical order, against 1.253 on the schematic. Lowering the wiring of groups of nets in copies of the extracted netlist showed that the averager outputs set it (about 50 fF each, against 5 fF estimated). v1, v2 and u were spaced apart first (1.418, with a 1.0 um pitch). The averager outputs' trunks were then moved next to the rows (1.365), spaced apart (1.361), and spaced apart in every channel too, which gave 27 to 29 fF on each and 1.296. The pitch is back at 0.7 um with these gaps (1.276, and 1.280 in the final floorplan).
- DRC M3.b after the gaps in the channels: a band counted no tracks for the gaps, so its gate channel ran into the band below. The band now counts them.
- DRC LU.a after that fix: gaps were counted in every band, which made some channels taller and put the middle of the 16 um pmos rows more than 20 um from their ntap. A gap is now counted and left only after a net that the channel holds.
- LVS shorted C2 to vss when the two arrays stood side by side over lift_output: the straps of the right-hand array crossed the bottom plate of the other on metal5. The arrays are stacked, so every strap runs left clear of the other array.
