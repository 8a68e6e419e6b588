# Drawn core

The amplifier core, lna_core, is drawn by layout/lna_core.py with gdstk from the kit's fixed npn13G2 cell and from the kit's PCells for cap_cmim and rppd. Each passive takes its size from its instance in netlist/lna_core.sp, so that a changed value reaches the drawing without an edit to the script. `make layout` writes build/gds/lna_core.gds, which is 162 by 208 um. The configuration signoff/lna_core.toml judges it with the kit's DRC deck, LVS against netlist/lna_core.sp, and Magic's capacitance extraction.

![lna_core](lna_core_layout.png)

## Floorplan

The 120 input units and the 80 replica units form one array of 20 columns by 10 rows, inside a ring of 64 tied-off dummy units. Eight columns hold the replica, four in each half at mirrored places. Each of the other twelve columns holds five units of each side: in the left half the P units fill the lower five rows and the N units the upper five, and the mirror column in the right half holds them the other way round. Both sides and the replica therefore have their centroid at the centre of the array, and the units of one side are the mirror image of the other's about the vertical axis.

The P side's wiring leaves the array downward and the N side's upward, so the wiring, the cascodes and the passives of the two sides are mirrored about the horizontal axis. The replica is wired downward, and its cascode row, RBR and RER lie below the P side's cascodes. The cascode rows of the two sides start at the left, and CVC sits at the top right beside the N side's row.

Inside a column, each side has its own Metal3 base track, Metal3 collector track and TopMetal1 emitter track. A unit's collector track lies on the far side of the column from its own base track. In the right-half columns, where the tracks of both sides run together, each base track therefore neighbours the other side's collector, and the base-collector wiring capacitance of a side stays near 6 fF.

RER is six rppd strips of 31.91 by 0.5 um stacked below the replica's bus, every second one mirrored, so that the facing pins of two strips share one pad. The near pads rise on Metal1 and Metal2 into planes from Metal3 to TopMetal2, which the replica's TopMetal2 drop reaches from above. The far plates stay on Metal1 and Metal2 and run left to a bar that carries the REPG label. The strips end 2 um short of the P side's tank plates, and the planes are 29.5 um wide, because a wider plane would need slits.

Each side's bases gather on a base line 4 um wide on Metal4 and Metal5 below (P) or above (N) the array. Every unit reaches its column's Metal3 base track through three pairs of Via1 and Via2, and the track, 0.8 um wide and widened away from the column's centre, lands on the line through nine rows of two Via3. Two Metal5 trunks, 4 um wide and placed between the replica cascodes' Metal5 emitter drops at x = -40.2 and -33.5 um, run from the line to a TopVia stack, whose TopMetal2 joins a 13 by 7.6 um TopMetal2 pad. The port BP (BN) is on that pad, where CEX's plate lay before CEX was taken out, so the whole base path lies between the port and the bases. The RB chain reaches the line at its left end.

Every unit's substrate ring carries contacts on its centre line, 0.37 um from TRANS, and a Metal1 mesh over the rings ties them to GND. The mesh also shorts the dummies, and every N+ area lies within a few um of a tie.

## Ports

Every port is labelled on metal in the top cell.

| Port | Layer | Place |
|---|---|---|
| VDD | Metal5 | Spine on the right |
| GND | Metal1 | Substrate mesh, left edge of the array |
| OUTP, OUTN | Metal4 | Output lines below and above the cascode rows |
| BP, BN | TopMetal2 | Each side's port pad, which the base trunks feed |
| EMP, EMN | TopMetal2 | Centre of each side's emitter bus, which is the only tap of that path |
| VCAS, VBIAS | Metal5 | Spines on the left |
| REPC | Metal4 | Replica cascodes' collector line |
| REPG | Metal1 | Bar joining RER's far plates |

## Emitter paths

The extraction is capacitance only, so the script computes the resistance of each emitter path from the drawn geometry, with the sheet and via resistances of the kit's parasitic technology file (sg13g2_typ.itf). With N units on a path and N_s of them carrying their current through segment s, the figure that sets each unit's bias is R_eff = sum of R_s (N_s / N)^2. The script also estimates each path's partial inductance in the same way. It writes the figures to build/layout/lna_emitter_paths.sp, and netlist/lna_emitter_paths.sp is a copy of that file.

| Path | Tap | R_eff (ohm) | L (pH) |
|---|---|---|---|
| P side, 60 units | EMP | 0.1595 | 7.2 |
| N side, 60 units | EMN | 0.1578 | 7.3 |
| Replica, 80 units | REPG | 0.2454 | 9.2 |

The replica's network of straps, vias and bus is n/m of a side's within 0.001 ohm, side-referred. RER's wiring then adds the drop, the planes and pads with their vias (0.035 ohm), and the far plates and the REPG bar (0.092 ohm), which no side path has. The replica path is therefore 0.168 ohm high, side-referred, against a tolerance of 0.03 ohm. This cannot be drawn away, because RER's pins are on Metal1 and the sides' taps are on TopMetal2, so RER is made smaller by n/m of that, 0.126 ohm. The script prints this figure, and RER's strip width is set from it.

## Base, middle and output paths

The extraction holds no resistance, so the script also computes, with the same weighting, the base path from the port to every unit's base, the middle path from the input units' collectors along the middle line to the cascodes' emitters, and the output path from the cascodes' collectors along the output line to the tank. Where two trunks feed one line, the script solves the line as a resistor network and takes R_eff as the mean drop of the units over the side's current. The figures go to the same generated file, and layout/wiring.py cuts each one into the extracted netlist as a resistor between the port net and the terminals of the devices that the path feeds. `make extract` writes the result, build/extracted/lna_core_wired.spice, which both sign-off configurations simulate. The paths' partial inductance (under 30 pH) is left out, because the sign-off takes only the kit's devices, resistors and capacitors in an extraction.

| Path | P side (ohm) | N side (ohm) | Main parts |
|---|---|---|---|
| Base, port to bases | 1.216 | 1.120 | TopVia stack 0.21, trunks 0.30 (P) and 0.18 (N), line 0.21, tracks and vias 0.50 |
| Middle, input collectors to cascode emitters | 2.065 | 2.043 | One Via1 and Via2 a unit, tracks, the 1.2 um middle line |
| Output, cascode collectors to the tank | 3.700 | 2.209 | The 1.2 um output line to its drop; the P side's drop lies farther along |

The N side's base path is lower because its passives lie closer to the array, so its trunks are shorter. The output path is in series with the cascodes' collectors, which are current sources, so it moves neither gain nor noise by a measurable step, and it is kept in the netlist only because it is above 0.5 ohm.

## Extracted capacitance

Capacitance from build/extracted/lna_core.spice of commit d2589f4, summed over its capacitor cards, in fF. The total includes the coupling to every other net. The devices' own capacitance is not in it.

| Net | To GND | Total | Largest couplings |
|---|---|---|---|
| BP | 83.2 | 274.4 | MIDN 57.9, EMP 40.2, REPM 24.4 |
| BN | 85.3 | 231.5 | MIDP 61.8, EMN 44.8, MIDN 16.2 |
| EMP | 55.2 | 253.6 | REPE 64.5, EMN 47.8, BP 40.2 |
| EMN | 62.0 | 234.5 | EMP 47.8, BN 44.8, REPE 40.2 |
| OUTP | 18.9 | 56.0 | VCAS 12.1, REPM 7.5, REPE 5.7 |
| OUTN | 18.7 | 41.6 | VCAS 12.1, VDD 5.4, BN 2.7 |
| MIDP | 54.1 | 211.4 | BN 61.8, EMP 26.6, REPM 23.7 |
| MIDN | 59.0 | 182.6 | BP 57.9, EMN 25.1, BN 16.2 |

The P side carries more capacitance than the N side on BP (by 43 fF), on EMP (by 19 fF) and on OUTP (by 14 fF), because the replica's bus, middle line and cascodes lie on the P side. The 4 um base lines carry about 30 fF more to ground each than the 0.6 um lines they replaced. Each base line's coupling to the other side's middle net (58 and 62 fF) is the largest single load on the input.

## Extracted dummies

Magic's netlist gives every npn13G2 the model's default self-heating, including the 64 dummies, whose terminals are all on GND. layout/quiet_dummies.py sets selft=0 on exactly those units and stops unless it finds 64 of them. `make extract` writes build/extracted/lna_core_quiet.spice.

## Make targets

| Target | Result |
|---|---|
| layout | build/gds/lna_core.gds, the passives' GDS under build/passives, and build/layout/lna_emitter_paths.sp |
| layout-check | LU.b and the space beside wide lines, measured by layout/rule_check.py |
| extract | build/extracted/lna_core.spice, lna_core_quiet.spice and lna_core_wired.spice |
| layout-png | doc/lna_core_layout.png |

The planted layout fault tests/faults/replica_emitters_on_side_bus.patch draws the replica's emitter bus in the P side's band, and LVS refuses it.
