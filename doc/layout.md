# Drawn core

The amplifier core, lna_core, is drawn by layout/lna_core.py with gdstk from the kit's fixed npn13G2 cell and from the kit's PCells for cap_cmim and rppd. Each passive takes its size from its instance in netlist/lna_core.sp, so that a changed value reaches the drawing without an edit to the script. `make layout` writes build/gds/lna_core.gds, which is 162 by 218 um. The configuration signoff/lna_core.toml judges it with the kit's DRC deck, LVS against netlist/lna_core.sp, and Magic's capacitance extraction.

![lna_core](lna_core_layout.png)

## Floorplan

The 120 input units and the 80 replica units form one array of 20 columns by 10 rows, inside a ring of 64 tied-off dummy units. Every column holds ten units of one kind. From the left edge to the centre the columns hold P, replica, N, N, replica, replica, P, P, N and replica units, and the right half is the mirror image with P and N exchanged. The P side's columns lie 9.5, 3.5 and 2.5 pitches left of the centre and 1.5, 6.5 and 7.5 pitches right of it, so both sides and the replica have their centroid at the centre of the array, and the units of one side are the mirror image of the other's about the vertical axis.

Each column is wired only to its own units, so no track crosses another side's units. The P side's wiring leaves the array downward and the N side's upward. The lines, cascodes and passives of the two sides are mirrored about the horizontal axis, and the tracks in the array are turned by half a turn about its centre. The replica is wired downward, and its cascode row, RBR and RER lie below the P side's cascodes. The cascode rows of the two sides start at the left, and CVC sits at the top right beside the N side's row.

In a side's column the Metal3 base track runs along one edge, and the Metal3 collector track and the TopMetal1 emitter strap run along the other. The edges are chosen so that a base track faces the ring, a base track of its own side, or the other side's collector track. Where two columns of one side face each other with their base tracks, the two tracks join into one 2.86 um track over the columns' common edge. A base track beside the ring widens 0.6 um over it, and every other base track is 0.8 um wide. The emitter strap is 3.47 um wide, starts 2.55 um from the column's centre on the collector side and ends 1 um short of the base track, and it widens to 4 um over its TopMetal2 bus, which lies 4 to 16 um out from the ring.

Each side's base line is a TopMetal2 line, 3.95 um wide, over its own row of dummies: 1.05 to 5 um inside the array's lower edge for the P side, and 3.75 to 7.7 um inside the upper edge for the N side. The N side's line lies deeper because the units' base stripes lie low in the kit cell, so both sides' tracks are equally long. Every unit reaches its column's base track through three pairs of Via1 and Via2, and each track rises to the line through a stack of Via3 to TopVia2 on a 4.4 um pad, one stack for each pair of joined tracks. Across the dummy rows the emitter straps narrow to 2 um on their collector side, so that the stacks' TopMetal1 pads keep TopMetal1's space from them. The port BP (BN) is the line's left end at the cell's edge, where the line passes over the VBIAS and VCAS spines, and the RB chain reaches the line through a stack there. No other line runs beside a base line, and the replica's straps cross the P side's line on TopMetal1 only. The emitter bus starts 4 um out and the replica's bus 21 um out, because a TopMetal2 bus wider than 5 um keeps 5 um from its neighbours.

RER is six rppd strips of 31.91 by 0.5 um stacked below the replica's bus, every second one mirrored, so that the facing pins of two strips share one pad. The near pads rise on Metal1 and Metal2 into planes from Metal3 to TopMetal2, which the replica's TopMetal2 drop reaches from above. The far plates stay on Metal1 and Metal2 and run left to a bar that carries the REPG label. The strips end 2 um short of the P side's tank plates, and the planes are 29.5 um wide, because a wider plane would need slits.

Every unit's substrate ring carries contacts on its centre line, 0.37 um from TRANS, and a Metal1 mesh over the rings ties them to GND. The mesh also shorts the dummies, and every N+ area lies within a few um of a tie.

## Ports

Every port is labelled on metal in the top cell.

| Port | Layer | Place |
|---|---|---|
| VDD | Metal5 | Spine on the right |
| GND | Metal1 | Substrate mesh, left edge of the array |
| OUTP, OUTN | Metal4 | Output lines below and above the cascode rows |
| BP, BN | TopMetal2 | Left end of each side's base line, at the cell's left edge |
| EMP, EMN | TopMetal2 | Centre of each side's emitter bus, which is the only tap of that path |
| VCAS, VBIAS | Metal5 | Spines on the left |
| REPC | Metal4 | Replica cascodes' collector line |
| REPG | Metal1 | Bar joining RER's far plates |

## Emitter paths

The extraction is capacitance only, so the script computes the resistance of each emitter path from the drawn geometry, with the sheet and via resistances of the kit's parasitic technology file (sg13g2_typ.itf). With N units on a path and N_s of them carrying their current through segment s, the figure that sets each unit's bias is R_eff = sum of R_s (N_s / N)^2. The script also estimates each path's partial inductance in the same way. It writes the figures to build/layout/lna_emitter_paths.sp, and netlist/lna_emitter_paths.sp is a copy of that file.

| Path | Tap | R_eff (ohm) | L (pH) |
|---|---|---|---|
| P side, 60 units | EMP | 0.1270 | 5.4 |
| N side, 60 units | EMN | 0.1274 | 5.4 |
| Replica, 80 units | REPG | 0.2195 | 6.0 |

The replica's network of straps, vias and bus is n/m of a side's within 0.003 ohm, side-referred. RER's wiring then adds the drop, the planes and pads with their vias (0.035 ohm), and the far plates and the REPG bar (0.092 ohm), which no side path has. The replica path is therefore 0.166 ohm high, side-referred, against a tolerance of 0.03 ohm. This cannot be drawn away, because RER's pins are on Metal1 and the sides' taps are on TopMetal2, so RER is made smaller by n/m of that, 0.124 ohm. The script prints this figure. RER's strip width was set from the 0.126 ohm of the earlier drawing, 0.002 ohm away.

## Base, middle and output paths

The extraction holds no resistance, so the script also computes, with the same weighting, the base path from the port to every unit's base, the middle path from the input units' collectors along the middle line to the cascodes' emitters, and the output path from the cascodes' collectors along the output line to the tank. The script solves the base line as a resistor network fed at the port and takes R_eff as the mean drop of the units over the side's current. The figures go to the same generated file, and layout/wiring.py cuts each one into the extracted netlist as a resistor between the port net and the terminals of the devices that the path feeds. `make extract` writes the result, build/extracted/lna_core_wired.spice, which both sign-off configurations simulate. The paths' partial inductance (under 30 pH) is left out, because the sign-off takes only the kit's devices, resistors and capacitors in an extraction.

| Path | P side (ohm) | N side (ohm) | Main parts |
|---|---|---|---|
| Base, port to bases | 0.742 | 0.742 | Tracks 0.29, stacks 0.18, TopMetal2 line 0.16, unit vias 0.10 |
| Middle, input collectors to cascode emitters | 3.358 | 3.231 | One Via1 and Via2 a unit, ten-unit collector tracks, the 1.2 um middle line |
| Output, cascode collectors to the tank | 3.700 | 2.209 | The 1.2 um output line to its drop; the P side's drop lies farther along |

Each collector track carries a whole column's current, so the middle path is about 1.3 ohm higher than in the earlier drawing, whose tracks carried five units. The output path is in series with the cascodes' collectors, which are current sources, so it moves neither gain nor noise by a measurable step, and it is kept in the netlist only because it is above 0.5 ohm.

## Extracted capacitance

Capacitance from build/extracted/lna_core.spice of commit cada484, summed over its capacitor cards, in fF. The total includes the coupling to every other net. The devices' own capacitance is not in it.

| Net | To GND | Total | Largest couplings |
|---|---|---|---|
| BP | 66.8 | 118.5 | EMP 33.9, MIDP 6.1, REPE 4.7 |
| BN | 68.8 | 115.9 | EMN 34.4, MIDN 6.0, EMP 1.5 |
| EMP | 52.9 | 196.2 | REPE 56.0, BP 33.9, MIDP 33.7 |
| EMN | 62.8 | 174.1 | MIDN 34.9, BN 34.4, REPE 30.6 |
| OUTP | 19.0 | 54.9 | VCAS 12.1, REPM 7.6, REPE 5.8 |
| OUTN | 18.9 | 39.3 | VCAS 12.1, VDD 5.4, MIDN 2.3 |
| MIDP | 52.6 | 133.5 | EMP 33.7, REPM 24.9, BP 6.1 |
| MIDN | 57.1 | 110.7 | EMN 34.9, BN 6.0, VCAS 4.5 |

Most of each base net's capacitance lies in the array: to ground in the tracks' edges and the units' base wiring, and to the own emitter in each unit's base wiring beside its emitter stack. The base line, its stacks and the port carry a smaller part. BP couples to the replica's nets by 6.9 fF, BN by 1.5 fF, because the replica's straps cross only the P side's line. The emitter and middle nets of the P side keep their larger coupling to the replica, whose straps and lines lie on that side.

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
