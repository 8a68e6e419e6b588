# Design failures

Each note gives what failed, its cause and the fix. Figures come from the schematic.

## Replica cascode short of headroom with a PMOS diode on REPC

A plain diode-connected sg13_hv_pmos on the replica's collector drops 0.8 V or more at ss and -40 C, even at 0.1 uA per square, which leaves the replica cascode about 0.3 V from collector to emitter. The comparator now holds the mirror's gate one NMOS VGS below REPC through a source-follower diode with a bypass capacitor, and the node d is reset to REPC during CRST so that both mirror halves see the same source-drain voltage without cascodes.

## IREF pin driven far above VDD at the operating point

A series hv NMOS sleep switch in the IREF pin had too little gate drive, and the bench's current source pushed the pin to 5 to 9 V. The switch was replaced by sleep footers under each NMOS mirror device, scaled with their currents so that the drops match.

## Comparator trip point high by 0.26 to 0.65%

The output NMOS of the reference mirror sits at a drain voltage equal to REPC while the input diode sits at one VGS. The level-shift current was raised to two units (25 uA), which moves the trip down by about 0.375%. The remaining error is -0.08 to +0.30% over the corners that converged.

## Comparator operating point lost at ss_hot

With CRST starting low, the operating point was solved with the high-gain comparator open. The comparator bench now starts with CRST high, which closes the auto-zero loop. The operating point at ff_cold still fails in that bench.

## Replica collapsed at wake-up

In the first transient of the whole circuit the replica turned on while the comparator's 134-finger mirror (L = 3 um) still had its gate near VDD, because only the 25 uA level-shift current slews that gate. REPC fell to 0.2 V, the replica cascode saturated, its base current pulled VCAS down, and ngspice stopped with a time step too small. The mirror pair now has L = 1 um at the same ratio, which cuts the gate capacitance by nine and keeps REPC above 0.95 V during start-up at tt.

## Reference start-up too slow

The start-up device lifted the compensation node c1 with about 20 uA into 10 pF, so the reference reached 2% of its final value 0.63 us after SEL left 00. A stronger start-up PMOS (w = 4 um, l = 0.45 um) settles it in 150 ns without overshoot at tt.

## Reference loop unstable at first

A capacitor on the gate of mn1 behind a series resistor gave no zero, and the loop had -3 degrees of phase margin at tt. The gate of mn1 now sits on c1, which is compensated by rppd in series with 10 pF, placing a zero near the crossover.

## Operating point of the bias block would not converge

The idle mode-resistor strings and the internal nodes of the r3_cmc resistors gave a singular matrix. The bias benches set rshunt = 1e12, which adds about a nanoampere, and at ss_hot a nodeset as well.

## Trimmed code out of range

With a 1.6% LSB, ss_hot needed code 29.7. The fixed share was cut to 66 units for a 1.98% LSB, with a nominal resistor of 10.25 segments, which puts every corner between codes 5 and 28.

## VCAS too high

The first divider gave 0.92 VDD because the cascode base current is only about 12 uA at ss_cold, not the 50 uA first allowed for. A longer top resistor brought VCAS to 0.88 to 0.89 VDD.

## NaN from the thermal limiter of the dummies

Tied-off dummy npn13G2 units dissipate nothing, and the self-heating network then passes NaN to its limiter. The dummies carry selft = 0.

## Replica emitter resistor drifts against LE

RER was rsil, which moves by about -30% at ff_cold and +32% at ss_hot, while the DC resistance of LE that it copies is an ideal constant. On the extracted core the replica then tracked a side within 0.01% at tt but 3.43% off at ff_cold and 1.14% at ss_hot, and the trimmed core was 4.2% off at ff_cold. RER and the diode's RED are now rppd strips at the kit's 0.5 um minimum length. Their heads, which do not follow the process corner and have a negative temperature coefficient, drift against the body, so RER stays within -4.8% and +5.4% of its tt value at ff_cold and ss_hot, and the replica tracks a side within 0.53% at ff_cold and 0.18% at ss_hot. At ff_hot and ss_cold the strips move by -7.8% and +8.0%, so the tracking there is 0.51% and 0.55%, where rsil gave 0.29% and 0.83%.

## Side current read through LT alone

The first core current reading was 1.8% off, because RT carries about 45 uA from VDD to the tank node besides LT. Side currents are now read through LE.

## Reference loop lost its margin at ff_cold after the stronger kick

The stronger start-up PMOS conducted a little in steady state at ff_cold, because one unit into the node run did not lift it clear of the weak sink there. That added a second path around the loop, and the phase margin fell to 26 degrees with the crossover at 180 MHz. The sensing device is now 1.5 units and the kick PMOS w = 8 um, which keeps run at VDD once the reference runs: 57.8 degrees at ff_cold, and the start-up stays within 0.31 us at ss_hot.

## Operating points of the whole circuit

The operating point of the active circuit did not converge from scratch at ss_cold, ss_hot and ff_hot, and some mismatch samples of the trim bench failed their first operating point, with the HBT's thermal limiter receiving NaN. Every bench now sets rshunt = 1e12, and the benches that need an active operating point start from the state at the end of a 1 us wake-up transient, then from scratch, then from ngspice's transient operating point with the supplies ramped over 1 us. Each such bench checks that the operating point carries the calibrated side current. The state with VDDD absent is taken from a transient that starts at the operating point with EN low and drops VDDD, since the unpowered level shifters' latches rest on leakage.

## No operating point for the RF benches at ff_hot

At ff_hot no DC operating point of the active circuit converged, from the settled state or from scratch, and the thermal limiter's NaN message was blamed at first. The cause was the nodesets. The wake-up state was read from `print all`, whose columns cut node names to 16 characters (xdut.xbias.acti for xdut.xbias.active), so most nodesets named no node and were dropped with a warning, and the first operating point failed at every corner. The wake-up transient now stores one vector, and `wrnodev` writes the last state of every node under its full name. No nodeset warning remains, and the rf bench converges at ff_hot.

## Drawn core: vias off size

Each via edge was snapped to the 5 nm grid on its own, which gave 0.185 or 0.195 um vias and uneven spacing, and hundreds of V2.a, V3.a, V4.a, TV1.a and Vn.b errors. The script now snaps a via's centre and draws half its size on each side.

## Drawn core: cascode emitters open

LVS found 53 distinct npn13G2 and 67 nets, with M5.c1 and V3.c1 errors at the cascode rows. A sign error drew each cascode emitter stub away from its MID line, so the vias missed the stub and all 50 cascode emitters were open. The stub now runs toward the array.

## Drawn core: TopMetal spacing at the MIM plates

The cmim PCell insets its TopMetal1 by 0.19 um at 15.5 um but by 0.44 um at 16 um, so the two abutted CT plates of a side were 1.58 um apart (TM1.b, TM2.b). They now sit 0.6 um apart with Metal5 joined across the gap. TopMetal1 spacing also applies within one net, so the stack pads sit 2.4 um from CEX and 2.5 um from the passive row.

## Drawn core: slots in CVC's top metal

TopMetal2 over CVC's 35 um plate was wider than 30 um (Slt.c.TM2). Plates wider than 28 um get a comb of strips. The comb is not used on the 15.5 um CT plates, where it made a 2 um notch beside the output drop.

## Drawn core: via enclosures after snapping

TopMetal1 enclosure of TopVia1 at the ends of the emitter tracks was exactly 0.42 um and fell below it after snapping (TV1.d), and the Via1 row at RER's pin used the 0.035 um side enclosure at its ends too (V1.c1, M2.c1). The tracks now end 1.1 um past the last emitter centre, and the via row has 0.1 um end caps.

## Drawn core: base-collector wiring capacitance

The first extraction gave 107 fF between each side's base and collector, because their Metal3 tracks ran side by side 0.29 um apart over up to 70 um. Each collector track now lies on the far side of its column from the unit's own base track, which gives about 6 fF.

## Drawn core: replica emitter path

The replica's straps first had as many TopVia2 as a side's five-unit tracks while carrying ten units, and the path ends in a via stack down to RER's Metal1 pin, which no side path has. The replica bus is now 11 um tall with eight TopVia2 a strap, which matches n/m of a side's network within 0.001 ohm. The drop and stack to RER add about 0.115 ohm, which cannot be drawn away because RER's pin is on Metal1 and the sides' taps are on TopMetal2, so RER is made smaller by that amount.

## Drawn core: emitter straps counted from the near unit

The layout script weighted each emitter strap's stretches in reverse order: it took the stretch beside the unit nearest the bus as carrying one unit, and the whole strap from the farthest unit to the bus as carrying them all. On the drawing of commit 8d76a7f this gave the P side's path as 0.1595 ohm, where the strap's stretches taken from the farthest unit give 0.1341 ohm, and overstated the replica's excess by 0.013 ohm side-referred. The script now takes each strap's units from the farthest, and the drawing of commit cada484 is matched on that figure.

## Drawn core: dummies' self-heating

The extracted core gives every npn13G2 the model's default self-heating, and the unmodified extracted netlist prints the thermal limiter's NaN message once at tt. Its results at tt, ff_cold and ff_hot were the same as those of the netlist with selft = 0 on the 64 dummies, and a single biased npn13G2 prints the message at ff_hot too, so the message is not by itself a failure. The sign-off still simulates the netlist with the dummies' self-heating off, which changes nothing else.

## Wake-up transient outside the point bound

ngspice's `stop after`, which bounds every command-bench run by its number of stored points, counts only stored points, so a wake-up transient with a start time of 0.99 us left its first 0.99 us unbounded. The transient now stores from zero and keeps one vector, which puts the whole run under the bound (about 1200 points at tt). The bound does not cover the transient that `optran` runs as its fallback, a hang inside the logic's Icarus process, or time points that are rejected.

## Input capacitance below 600 fF at the fast corners

With 331 fF of CEX the input had 638 fF at tt but only 560 to 564 fF at ff_cold and ff_hot, because the bcs cap corner takes 10% off CEX and the units' own capacitance falls there too. CEX is now 377 fF, which gives 683 fF at tt and 602 to 606 fF at the fast corners. LE, LB, RT and RER were re-centred.

## RER above the model's current density

RER in rsil at w = 14.3 um carried the replica's 3.3 mA, and the model warned in every operating point that the current density was above its 0.1 mA/um. RER is 50 um wide, so the high mode's 4.7 mA stays under that limit. At that width RER reached under the P side's tank plates, and its contact stack shorted VDD to OUTP in LVS; the stack now stops short of the plates.

## Untrimmed current off by LE's drop

The core's emitters sit 3.9 mV above ground on LE's resistance, while the diode that sets VBIAS had its emitters grounded, so at ss_hot the trim needed code 30, one code from the end of the range. The diode now has an emitter resistor RED (rsil, RER times 80/10), and the codes on the schematic run from 4 (ff_cold) to 27 (ss_hot).

## Noise-parameter bench biased through a loop

The first two-port for the noise parameters held the collector at a fixed VCE from a source tied to the emitter, so the collector current circulated through that source and the units ran at 272 mA. The collector supply now follows the emitter through a VCVS to ground, so that the emitter source sets the side's current.

## Noise parameters at the circuit's temperature

ngspice's `.sp` noise analysis refers NFmin and Rn to the circuit's temperature (300.15 K at tt). The bench computes each two-port's noise parameters from Y and Cy with the source at 290 K, as the noise figure row does, and its test reproduces ngspice's own figures at 300.15 K.

## Slow transients at ss_hot

The calibration transient at ss_hot takes about ten times as long as at tt for a similar number of points, and the rf bench about 20 minutes. The first 100 ns cost only 1.4 times more per iteration than at tt, so the slowdown comes later in the run. The cause is not found. A guess is the HBT thermal limiter, whose NaN message appears in these runs.

## Drawn core: RER's planes above the slit width

The first drawing of RER's six strips had plates from Metal3 to TopMetal2 of 31.7 by 31.2 um, which DRC refused (Slt.c: 30 um is the widest a metal may be without slits). The plates are 29.5 um wide, and the strips' last 2 um reach them through the Metal1 and Metal2 pads.

## Drawn core: RER's far wiring

Each strip's far pin gathers current along its whole length. With 2 um far plates and a 2 um REPG bar this wiring added 0.13 ohm to the replica path. Taller plates and a 4 um bar bring it to 0.092 ohm, which is counted in the replica's path, and RER is made smaller by it.

## Comparator: reference mirror memory

When the comparator's node railed low, the reference mirror's output device went into triode. The channel charge that it then drew from IREF (about 12 pF at 0.3 mS) took about 40 ns to recover, so the next reset phase began 1.6 uA off and a half-LSB step was decided wrongly. An NMOS clamp with its gate on the NMOS cascode bias now holds the node near the cascode's saturation edge.

## Comparator: weak trip reference

A trip reference the size of the gain stage was pulled 0.4 V by the reset current and had not recovered by the next reset. It is now eight times the stage.

## Comparator: offset from one length draw per instance

The first mismatch run gave an offset sigma of 0.31%. With mismatch turned off device by device, the PMOS mains alone gave 0.22%, because the kit draws one 3 nm length error per instance, which is 0.1% on L = 3 um whatever the area. Each mirror finger is now its own instance, which gives 0.224% in all.

## Comparator: REPC collapsed at wake-up

The trim transient stalled after about 200 ns. The mirror gate (about 90 pF) could only slew through the level-shift resistor and the PMOS cascode gate (about 7 pF) through 16.7 uA, so the replica pulled REPC to about 0.1 V and saturated its cascode. Both gates are now held low in sleep, a diode lifts the mirror gate from REPC at wake-up, a PMOS catch pulls it down, and the cascode bias carries 50 uA.

## Comparator: sleep path and a starved cascode

Holding the gates low in sleep opened a path through the output mirror into the node's pull-down. A series PMOS switch added to cut it starved the output cascode at ss (170 mV of VSD difference, 3.7% of error). The node and the trip reference are now pulled up in sleep, and the trip reference has a footer instead.

## Comparator: level-shift switch at ss_cold

The PMOS switch in series with the level-shift resistor, and the header of the PMOS cascode bias, dropped large voltages at ss_cold, which raised the shift to 0.5 V and pushed the input cascode into triode. Both are now wide (400 um and 40 um).

## Comparator mismatch samples without an operating point

Some samples of the comparator's mismatch run failed their operating point ("timestep too small" in the replica HBT) and took about 50 s each. The run now sets nodesets at the nominal operating point, and each sample takes about 1.3 s with no failure.

## Trimmed code at the end of the range at ff_cold

With the previous DAC and the un-centred core, ff_cold needed about 67 units of reference against the 66 fixed in lna_bias and ended on code 0. The DAC's fixed share and step were set again from the re-centred core's spread (about +26% at ff_cold and -18% at ss_hot at code 16), with two codes to spare at each end.

## Crossing ff_hot_low: no operating point in the bias bench

At the crossing ff_hot_low (ff, 85 C, 1.62 V) the bias network's DC bench (bias_dc) stopped with "Transient op failed, timestep too small", so it gave no figure there (make crossings). The whole circuit calibrated at the same crossing, and every other block's bench ran.

The bench alone at that crossing (a development run) logs "The temperature limiting function received NaN" before its first operating point, and every node but the supplies is then NaN, so gmin stepping, source stepping and the transient operating point all fail. Its nodesets are not the cause, because it fails without them too. With self-heating off (selft=0) in every HBT of the deck, the bench converges at the crossing and gives 2.345 mA a side at code 16, an LSB of 1.87% and a trim code of 19.4. With it off in the reference's HBT alone, the first operating point converges and the next one fails. So the kit model's thermal limiter at the bench's DC start is the cause, as with the core's tied-off dummies. Which devices start at no dissipation is not reduced further, and the bench is not mended, so the item stays in the list of open items.

In the record of commit 338649a the same bench also found no operating point at ss_cold_high (the same transient-operating-point failure), and at ss_bcs_passives it was still stepping its operating point after about 14 minutes and was stopped by hand; it gave its figures at ff_wcs_passives alone. That run was not reduced, so its cause is a guess: the same thermal limiter's NaN at the DC start, which its log shows before the stepping.

## Trim at ff_hot: one mismatch sample without an operating point

In the 50-sample trim record at ff_hot (make trim-mismatch), sample 40 stopped with "Transient op failed, timestep too small" and gave no figure. The other 49 samples met the core current row (0.31 to 3.39%).

The trim deck of that sample, run alone (seed 40, a development run), logs "The temperature limiting function received NaN" before its first operating point and then fails as in the record. With self-heating off (selft=0) in every HBT of the deck, the same sample calibrates to code 11 with 2.470 and 2.477 mA a side (1.2% from 2.5 mA). The cause is the kit HBT model's thermal limiter at the deck's DC start, as at the crossing ff_hot_low. The sample's own figure with self-heating on is still missing, so the case stays in the list of open items.

## Compression sweep past the bench's time limit

The first run of `make compression-sweep` ran beside the sign-off and the other records, and both corners stopped at signoff's 30-minute limit for a deck before they finished (the record kept the time-out). The deck's ten levels of 15 ns of a 5.2 GHz tone after the calibration take about 15 minutes at tt on an idle core, so the sweep's own configuration now allows 60 minutes.
The rerun with 60 minutes allowed had not stored a compression point at either corner after 32 minutes on an idle machine and was stopped, so the sweep had no figure. The cause of its length is not found; the slow transients at ss corners are a guess.

The sweep now runs as a Python bench with 40 ns a level and 120 minutes allowed. At ff_cold its first run's gain had fallen only 0.45 dB at 0 dBm, its highest level, so the levels now go on to +6 dBm. The record of commit 46fef26 gives -2.68 dBm at ss_cold and +1.19 dBm at ff_cold, with each corner taking 90 to 120 minutes beside the sign-off.

On the transducer gain the sweep runs ten levels from -40 to +2 dBm at 30 ns a level, each corner as its own run. Its first record (commit 311b98f, sweep code of commit f869e09) holds tt alone: the transient took about 38 minutes there beside three other workers' runs. The ss_hot run was stopped six minutes into its transient to free the machine for the model and function benches, and ss_cold, ff_cold and ff_hot were not run, so those four corners are misses of the record.

## Modes bench read the emitter inside the core

The first clean-clone run of `.ci/run` on the drawn core failed the vce_max and input_saturation rows, because the modes bench read each side's emitter as v(xdut.xcore.emp). EMP is a port of lna_core, so its node is the parent's, v(xdut.emp), and ngspice refused the expression. The bench now takes the side's VCE from one shared expression, which the rf bench uses too, and the second run met both rows.

## Model's compression and intercept against the transistors at tt

The first model (commit e6fcce4) was pessimistic. At tt it gave a P1dB of -7.6 dBm and an IIP3 of -2.8 dBm (bench model). The transistors gave -0.75 dBm in a power sweep (sweeps/compression.py, 40 ns a level, a development run) and +3.69 dBm in the two-tone run (record Two-tone intercept of the transistors, commit 37532af, IM3 slope 3.01). The differences, 6.9 and 6.5 dB, were beyond the model's claims of 2 and 3 dB.

The case was reduced at tt with decks built from the model bench's run folder, outside the project:
- The whole circuit at fixed tones of -8, -2 and 0 dBm for 15 ns. VCAS fell from 1.588 V to 1.25 V at -2 dBm and 1.21 V at 0 dBm, and the tank node swung down to 0.40 V. The mean emitter current rose from 2.51 to 4.2 mA at -8 dBm and had not settled.
- The drawn core with its passives on ideal VBIAS, VCAS and REPC sources. Its IIP3 was +3.8 dBm, as in the whole circuit, so the bias network plays no part in the intercept. Its gain fell 0.08 dB at -6 dBm, 0.77 dB at -4 dBm and 1.95 dB at -2 dBm (P1dB about -3.6 dBm), so the cascode bias's fall in the whole circuit is worth about 3 dB of P1dB.
- A DC sweep of the tank nodes of the same core. The cascodes' collector current holds down to 0.8 V and falls 1 dB at 0.70 V, with VCAS at 1.59 V. The model had clipped at 1.19 V (0.4 V above the cascode's emitter).
- The core's admittances at 2f. The coupling between the two sides is large there, and the second harmonic of a differential drive is common-mode, so the model had taken the 2f return from the wrong half circuit (26.7+10.8j ohm differential against 11.4+6.6j ohm common-mode). The intercept's return at the tone spacing had been taken at DC (11.9 ohm), where the base network is the bias resistor alone. At 20 MHz the coupling capacitor and the source shunt it.

The model now returns every even-order product through the common-mode half circuit at its frequency, takes the intercept's low-frequency return at the 20 MHz tone spacing with the junction's base share, and clips at the cascodes' DC knee from a sweep of the drawn core (commit 4da3b76). At tt it gives a P1dB of -1.25 dBm and an IIP3 of +4.69 dBm on its worse side (bench model, development run of that code), 0.5 dB below and 1.0 dB above the transistors.

Two findings limit that agreement:
- Against the reduced core with a fixed VCAS, the model's P1dB is 2.4 dB optimistic. The model holds VCAS at its quiescent value, and in the whole circuit VCAS falls under drive, which lifts the transistors' P1dB by about as much.
- A short at the tone spacing from each base to ground (1 nF and 200 nH) raised the reduced core's IIP3 by 1.7 dB, to +5.4 dBm at -30 dBm tones. The model predicts a fall of 3.8 dB for the same change. The intercept is a near cancellation of the junction's cubic against its returns at the spacing and at 2f, and the model gets the sign of this sensitivity wrong. The cause is not found. Self-heating is not it: with selft=0 on every HBT of the core, the reduced core's IIP3 moved by 0.1 dB. The base current's own law, the diffusion charge and the device's internal resistances, none of which the model's return path holds, are guesses.

## Model's P1dB at ff_cold

The record Compression of the transistors (commit 46fef26, levels to +6 dBm) gives -2.68 dBm at ss_cold and +1.19 dBm at ff_cold. The model of CI of commit 8bf43c9 gives -2.07 and -1.73 dBm, so it is 0.61 dB optimistic at ss_cold and 2.92 dB pessimistic at ff_cold, beyond its 2 dB claim there (record The model against the transistors). At ff_cold the transistors' gain rises by 0.20 dB up to -6 dBm before it falls, and the model's by 0.09 dB. The cascode bias's fall under drive, which the model leaves out, lifted the transistors' P1dB by about 3 dB in the reduced case at tt, and is a guess for ff_cold too; it is not reduced there.

Both figures of this note are on the port-referred gain, which hardly sees the input junction (see the note on compression read on the port-referred gain). On the transducer gain, with CEX at 150 fF and the model on the drawn core's junction law, the record Compression of the transistors (commit 94a98e5) gives -2.19 dBm at ff_cold and the model -2.85 dBm, 0.66 dB apart (record The model against the transistors, commit 978c57a).

## Model bench: two-point S-parameter sweep

The model bench's first core-block run asked ngspice for `sp lin 2` from 5.2 to 10.4 GHz, to get the core's admittance at f and 2f. This ngspice gave one point, so there was no 2f matrix. The bench now asks for three points (5.2, 7.8 and 10.4 GHz), keeps the first and the last, and stops if the file does not hold exactly those.

## Model: the first compression loop did not settle

The model's first large-signal loop, which fed the junction's compressed gm back into the network, did not settle near the 1 dB point, so the model bench gave no P1dB. It was replaced by a balance of the junction's exponential at DC, f and 2f (junction_compression) inside a damped loop on the network's gm factor (0.7 of the old value and 0.3 of the new). The model's tests check the balance against the Bessel limits and the small-drive Volterra coefficient.

## Model fault: CEX at a quarter on both sides

The first candidate for the model's planted fault set CEX to a quarter of its value on both sides. In the drawn core that left BP shorted to EMP, so LVS failed before the model ran: the fault was caught by the layout, not by a model row. CEX at a quarter on one side only moved the model's P1dB by 1.7 dB and stayed within every model row. The fault that stands is a slip in LE's value (tests/faults/emitter_inductor_decade.patch), which the model's input match row catches.

## Whole-circuit operating points by source stepping

The landed CI of the model bench took 3,564 s, against 1,829 s before it. In each command bench the whole circuit's operating point took about 110 s at tt: the direct iteration from the settled state failed, dynamic and true gmin stepping failed, and source stepping found the point, and each .ac or .noise analysis after it found its own point again. The nodesets from the wake-up transient held every node of the state, the kit's thermal nodes among them (the HBT's t and the rppd's dt). With those left free the direct iteration converged in 1.3 s to the same point at tt, and the rf and model benches at tt took 144 and 146 s in all, with every figure the same within one unit of its last printed digit (development runs). At ss_hot the same start logs "The temperature limiting function received NaN" and fails after about 100 s, ngspice's transient fallback then reaches a state with -44 dB of gain, and the whole settled state converges as before. The benches now try the settled state with its thermal nodes free first, never accept a transient operating point from it, then the whole settled state, then scratch, and skip the first start for the rest of a run once it has failed. Why held thermal nodes stop the direct iteration at tt is not reduced.

## Drawn core: base lines without their resistance

The extraction is capacitance only, and up to commit 8361ef9 only the emitter paths got their resistance back. Each side's 60 bases hung on a 0.6 um Metal4 line fed from its left end with one Via3 per column, about 9 ohm a side when weighted as the emitter paths are, and CEX reached the line through a drop, a 0.6 um Metal4 track and two-via stacks. With 9 ohm put between BP and the bases of a copy of the extracted netlist, the rf bench gave 2.69 dB at tt and 3.79 dB at ss_hot, over the 3.5 dB row, against 2.23 and 3.27 dB without it (review of commit 8361ef9).

Each base line is now a 4 um band on Metal4 and Metal5 stitched by Via4, each column reaches it through three via pairs and a two-column Via3 array, and two 4 um Metal5 trunks feed the band near its centre from a stack on CEX's top plate. The layout script solves each line as a resistor network with every unit's share of the current (the weighting of the emitter paths) and writes the base, middle and output paths beside the emitter paths (netlist/lna_emitter_paths.sp, a generated file that the sign-off rebuilds and compares). layout/wiring.py cuts them into the extracted core between the port net and the devices, so the base path lies after CEX, where the drawing puts it. As drawn on commit b415fbb the base paths are 1.22 ohm (P) and 1.12 ohm (N), the middle paths 2.06 and 2.04 ohm and the output paths 3.70 and 2.21 ohm. The wider lines added capacitance, and the rf bench with the paths in place gave 2.54 dB at tt and 3.64 dB at ss_hot (see Noise figure at ss_hot on the drawn core).

## Rule check blind to two wide lines side by side

The project's check of the spacing beside wide metal compared each layer against its own wide parts. Two wide lines side by side both stand in the wide set, so the pair was never measured. The base trunks made that case likely, since a 4 um trunk runs beside the replica cascodes' 1.85 um Metal5 drops. The check now takes every close pair on the layer and keeps those with an edge on a wide part, and tests/test_rule_check.py draws that case.

## Noise figure at ss_hot on the drawn core

With its base, middle and output paths in place the drawn core missed the 3.5 dB row at ss_hot. The rf bench gave these figures (development runs, signoff sim rf at one corner on each commit or its variant):

| Variant | NF tt | NF ss_hot | S11 tt | S11 ss_hot |
|---|---|---|---|---|
| One base trunk, CEX 377 fF, LB 1.56 nH | 2.54 dB | 3.63 dB | -14.9 dB | -12.2 dB |
| Two base trunks (commit b415fbb) | 2.54 dB | 3.64 dB | -14.6 dB | -12.0 dB |
| Two trunks, LB 1.44 nH | 2.52 dB | 3.59 dB | -14.4 dB | -12.7 dB |
| Two trunks, paths set to zero | 2.44 dB | | | |
| CEX 150 fF, LB 1.9 nH, RT 238 ohm (commit 94a98e5) | 2.07 dB | 2.97 dB | -14.6 dB | -12.5 dB |

A third drawing with 0.36 um tracks and one via pair a column was worked out in the layout script and not run, because it traded 20 fF of the base line's capacitance for 0.7 ohm of path, about even in noise. The noise parameters showed the cause. At tt the optimum source resistance was 10.3 ohm against the 50 ohm source, with 683 fF at the input, because CEX (377 fF) and the wider base lines loaded the base. The paths' resistance cost only about 0.1 dB. CEX is now 150 fF and LB 1.9 nH (6.21 ohm at Q 10) re-centres the match, and RT is 238 ohm so that the gain at tt stays near 19.5 dB. The optimum moves to 23.6 ohm and the input capacitance to 456 fF at tt (402 fF at ff_cold). At ff_cold the same bench gives 1.34 dB, S11 -12.6 dB and 19.96 dB of gain. The input capacitance is now below the 600 fF that DR4 once asked for; the transistors' compression against available power at five corners is in the record Compression of the transistors.

## Noise figure of the drawn core: the base node's wiring

With CEX at 150 fF the wired extracted core gave 2.07 dB at tt and 2.97 dB at ss_hot against 1.56 dB for the schematic core at tt (record Noise figure in three views of the core, commit 0e41eb2). Taking each group of the extracted capacitors out in turn (record Noise cost of the drawn core's capacitance, commits 52c697c and c67c1b7) showed that the base node costs most: its capacitance to ground 0.15 dB at tt and 0.20 dB at ss_hot, to its own emitter 0.12 and 0.17 dB, to the replica's nets 0.09 and 0.12 dB, and to the other side's middle node 0.06 and 0.10 dB. The emitters' and middle nodes' capacitance to ground cost at most 0.06 dB.

Magic's node record of the base net (flat.ext of `make extract`) puts most of its 83 fF to ground in the edges of the Metal3 base tracks through the array (about 1,490 um of edge a side) and of the Metal1 at each unit's base, not in the 4 um line beside the array. Three drawings were tried in the layout script and extracted, without an rf run, because the extraction alone showed them not worth one:

| Drawing | Base path P / N (ohm) | BP to ground (fF) | BP in all (fF) |
|---|---|---|---|
| As signed (0.8 um base tracks, 4 um line) | 1.22 / 1.12 | 82.7 | 276.7 |
| Base tracks 0.36 um | 1.69 / 1.63 | 76.5 | 261.9 |
| Base line 2 um | 1.48 / 1.38 | 79.3 | 255.3 |
| 1.5 um more between the P base line and the replica's lines | 1.23 / 1.14 | 83.6 | 269.2 |

At about 0.08 dB an ohm of base path, each narrower drawing gives back in resistance what it saves in capacitance. The gap to the replica's lines took the P base line's coupling to the replica only from 69.6 to 60.8 fF, so the replica's tracks and straps that cross the line carry most of it. CEX was then taken out (Design review R32), which brought the wired core to 1.90 dB at tt and 2.67 dB at ss_hot (signoff sim rf on commit d2589f4). The schematic core of that design gives 1.58 dB at tt (record Noise figure in three views of the core), so the drawing still costs 0.32 dB there.

The floorplan was then drawn again so that no track crosses the other side's units: every column holds ten units of one side, and each side's base line is fed at the cell's left edge. Feeding each side's quadrants from both edges of the array was not drawn, because the two sides' feeds would have to cross each other over the array, where the emitter straps leave no room for the TopMetal1 pads of the crossing. Three drawings were extracted (make extract) and simulated (signoff sim signoff/lna.toml rf on the wired extracted core, development runs in /work/runs/h_floor):

| Drawing | Base path P / N (ohm) | BP / BN in all (fF) | NF at tt / ss_hot (dB) | Runs |
|---|---|---|---|---|
| One side a column, 5 um Metal4 and Metal5 line fed at its left end | 1.29 / 1.29 | 158.3 / 135.6 | 1.823 / not run | rf_A_tt |
| The same with joined base tracks and a 4 um line | 1.17 / 1.17 | 152.6 / 135.0 | 1.812 / 2.535 | rf_B_tt, rf_B_ss_hot |
| TopMetal2 line over each side's dummy row (commit cada484) | 0.74 / 0.74 | 118.5 / 115.9 | 1.772 / 2.475 | rf_C_tt, rf_C_ss_hot |

The first drawing took away the couplings to the other side's middle node (57.9 and 61.8 fF) and most of the replica's, and the step from 1.90 to 1.82 dB at tt came mostly from the replica's share, as the record Noise cost of the drawn core's capacitance predicts: the other side's middle node costs almost nothing. The line over the dummy row takes the straps' crossings off Metal5 and the line's stacks off the bands outside the ring, and TopMetal2 cuts the base path by 0.43 ohm. The drawing of commit cada484 is 0.19 dB above the schematic core at tt and 0.32 dB above it at ss_hot (2.16 dB), so the aim of 0.2 dB is met at tt only. What remains on each base net is about 67 fF to ground and 34 fF to its own emitter, most of it in the array's tracks and in each unit's base wiring beside its emitter stack.

With less capacitance at the input the match moved. S11 is at most -20.8 dB at tt and -20.4 dB at ss_hot, and the gain at 5.2 GHz is 17.73 dB at tt and 16.82 dB at ss_hot, against 19.43 and 17.74 dB on commit d2589f4 (record Noise cost of the drawn core's capacitance), as when the base lines' capacitance to ground was taken out in that record.

LB and RT were then centred again on that drawing (development runs of signoff sim rf in /work/runs/lb, LB's series resistance kept at Q 10):

| LB (nH) | RT (ohm) | NF tt / ss_hot (dB) | Gain at 5.2 GHz, tt (dB) | Least gain, ss_hot (dB) | S11, tt / ss_hot / ff_cold (dB) |
|---|---|---|---|---|---|
| 1.6 | 163 | 1.631 / 2.256 | 16.91 | 16.21 | -10.7 / -14.6 / not run |
| 1.9 | 163 | 1.679 / 2.332 | 17.42 | 16.38 | -13.8 / -21.0 / -9.15 |
| 2.28 | 163 | 1.772 / 2.475 | 17.73 | 16.02 | -20.8 / -20.4 / not run |
| 2.7 | 163 | 1.915 / 2.689 | 17.55 | 15.05 | -19.6 / -12.8 / not run |
| 3.1 | 163 | 2.087 / 2.941 | 16.92 | 13.85 | -13.0 / -9.3 / not run |
| 2.1 | 230 | 1.660 / 2.318 | 19.42 | 17.59 | -16.9 / -27.2 / -10.48 |
| 2.2 | 230 | 1.687 / 2.358 | 19.49 | 17.47 | -18.9 / -22.9 / -11.24 |
| 2.28 | 230 | 1.710 / 2.392 | 19.52 | 17.35 | -20.8 / -20.3 / -11.90 |

A smaller LB lowers the noise, mostly through its own series resistance, but moves the match at ff_cold, where S11 passed -10 dB below 2.1 nH. RT sets the gain, and 230 ohm brings it back to about 19 dB at tt. LB is 2.2 nH (7.19 ohm) and RT 230 ohm (rppd 4 by 3.29 um), which keeps 1.2 dB of margin on S11 at ff_cold. At the other corners that design gave NF 1.389 dB at ss_cold, 1.145 dB at ff_cold and 1.924 dB at ff_hot, the least in-band gain 18.84, 18.92 and 18.26 dB, and K at least 23.9 at every corner. On that design the record Noise figure in three views of the core (make noise-views, commit 338649a) gives 1.508 dB for the schematic core at tt and 2.061 dB at ss_hot, so the drawing costs 0.18 dB at tt, 0.30 dB at ss_hot and at most 0.18 dB at the other corners.

## Drawn core: sides unequal at the input

The P side's base net carries 274 fF of wiring capacitance and the N side's 232 fF (make extract on commit d2589f4), because the replica's lines and tracks lie on the P side's edge of the array: BP couples to the replica's nets by 69.6 fF, BN by 14.2 fF. The output paths also differ, 3.70 ohm against 2.21 ohm. The differential figures hold, but the conversion from a differential input to a common-mode output (Scd21) is only 24 to 26 dB below Sdd21 at 5.2 GHz (make touchstone on commit 9e51d1d, CEX at 150 fF). Moving the replica's lines 1.5 um further out removed only 9 fF.

In the drawing of commit cada484 each side's base line lies over its own row of dummies, so the replica's lines no longer run beside it and only the replica's straps cross the P side's line. BP carries 118.5 fF and BN 115.9 fF, of which 6.9 and 1.5 fF go to the replica's nets (make extract). The replica's columns were not routed to the N side's edge. The output paths are unchanged. With LB and RT centred again on that drawing, Scd21 is -23.9 to -26.3 dB at 5.2 GHz against an Sdd21 of 8.1 to 11.1 dB, so the conversion is 34 to 36 dB below the differential gain at every corner, where it was 24 to 26 dB below (make touchstone RUN= the CI run of commit 338649a).

## Low mode follows the supply

The modes bench of CI of commit f2324fb gives 1.46 mA a side in the low mode at tt and 1.8 V, and 1.60 mA at 1.98 V. That is 6.7% over the 1.5 mA target. The model, which carries only the reference's VBE law between the modes, gives -3.2% at tt. The model check (record The model against the transistors, runs on commit be6f70a) agrees within 0.61 points in the low mode at 1.8 V and 1.62 V and misses by 10.2 and 10.5 points at ff_cold and ff_hot, which run at 1.98 V.

The cause was the start-up. Its sense PMOS carried 1.5 units of the mode's reference against a sink NMOS whose gate sits at VDD, so the sink grows about 1.9 times from 1.62 to 1.98 V while the reference stays put, and the low mode has the smallest reference. In a wake-up transient of lna_bias with the trim DAC (development runs in /work/runs/bias/wake_orig_all), the sink carried 4.4 uA at tt and 1.98 V against about 4.0 uA that the sense could give in the low mode, so the sense node fell to 0.92 V, the kick fed 60 uA into c1 and lifted vr from 0.720 to 0.780 V. The kick conducted in the low mode at 1.98 V at all five corners (up to 218 uA at ff_cold), and had 0.40 to 0.56 V of margin in the nominal and high modes.

A larger sense ratio alone (3 to 6 units against a sink of half the strength) held the kick off everywhere, but it stopped the kick at a third of the final current or less, and the loop then slewed cc with xmp1's current alone: the reference took 0.42 us at ss_hot and 1.62 V in the nominal mode (against 0.32 us before), over the 0.4 us row.

The start-up now senses vr through a second HBT, q2, of q1's size. Its collector current is mirrored twice over onto the sense node against the same sink. Because q2's current rises exponentially with vr, the kick stops within about 50 mV of the final VBE in every mode, corner and supply, and in steady state the sense carries at least three times the sink's current (low mode, ff_cold, 1.98 V). The kick feeds cc directly at c1z. Into c1, its 400 uA dropped about 0.6 V across rz, and the step when it stopped set off a relaxation oscillation in the low mode at tt and 1.98 V and at ff_cold (development runs in /work/runs/bias/wake_z). q2 carries selft = 0, since it dissipates nothing in sleep, and sits behind an NMOS cascode whose gate is active (see Start-up sense HBT at VDD in sleep). In the wake-up transients at the five corners and at 1.62 and 1.98 V (/work/runs/bias/wake_z2_all) the kick's source-gate voltage stays 0.47 to 0.72 V below its threshold in every mode, and vr stays within 2% of its final value from 0.19 us after the mode bits rise at the latest (low mode, ss_hot, 1.62 V), with an overshoot of 7 to 31% before it.

On commit cee4ae5 the trim bench gives bias_settle_us = 0.060, 0.101 and 0.036 us at tt, ss_hot and ff_cold, where CI of commit 8bf43c9 gave 0.24 and 0.32 us at tt and ss_hot. The core current error after trim is 0.55, 0.25 and 0.45%, the calibration takes 0.853 us and the power at tt is 16.56 mW (/work/runs/bias/trim_new). The bias loop's phase margin is 71.9, 89.0, 57.6, 62.1 and 79.3 degrees at tt, ss_hot, ff_cold, ss_cold and ff_hot (/work/runs/bias/bias_loop_new).

The record Modes at both ends of the supply (make low-mode-supply, commit e4f6cc7) gives the low mode's side current at 1.62 and 1.98 V as 1.4586 and 1.4664 mA at tt, 1.4487 and 1.4564 mA at ss_hot and 1.4555 and 1.4640 mA at ff_cold. It moves by 0.52, 0.51 and 0.57% of the 1.5 mA target, and the kick stays at least 0.568 V below its threshold in every mode of those runs. The run at ff_cold and 1.62 V passed the bench's 20 minutes on a loaded machine after its low mode, so its other modes are not in the record.

## First operating-point start at ss_hot after the reference HBT's fix

With selft = 0 on lna_bias's reference HBT xq1, the rf bench at ss_hot on commit cee4ae5 took 423 s of wall time on one core (user time 422 s), against 797 s (771 s) on commit 8361ef9 (/work/runs/bias/rf_ss_hot_after and rf_ss_hot_before, each signoff sim -j 1 on a shared machine). The start from the whole settled state now converges by the direct iteration: its first analysis took 8 s and the S-parameter deck 5 s, against 202 s and 158 s. The figures moved by at most 0.05 dB (gain 16.976 against 16.964 dB, NF 3.269 against 3.274 dB).

The first start, from the settled state with the thermal nodes free, still fails there. Its operating point converges directly, but to a state with 2.25 mA a side and 0.11 V across the input units, and the operating point that the .noise analysis solves again fails every stepping and falls back to a transient one, so the bench rejects it after 200 to 290 s, as it did before the fix. The log still reports the thermal limiter's NaN, and its singular-matrix warnings name the extracted core's units (q.xdut.xcore.x289 and its neighbours). Which device now gives the NaN is not reduced. The start order in benches/lnasim.py is unchanged: the whole settled state is about 110 s slower at tt (Whole-circuit operating points by source stepping), so a change needs runs at every corner.

At ss_hot that failed first start still cost every command bench about 260 s on one core (rf bench, development run on commit 94a98e5: 264 s from the wake-up run to the second start, of a 488 s bench on a loaded machine). Its log shows where. The first op failed every stepping (its singular-matrix warnings name the input units' internal collector and base nodes) and the control section went on, so the .ac and the .noise each solved the failed operating point again through every stepping. The transient fallback, which the first start may not accept, was armed as well. A start that may not accept the transient operating point now runs with that fallback off (optran with a step of 0), and ngspice quits at the first failed analysis ($sim_status after each analysis). The same bench at ss_hot then took 258 s, of which the failed first start took 81 s, and printed the same figures (development run on the change that became commit cf0962b). A start that succeeds runs exactly as before.

## Operating points at ff_hot through a failing gmin stepping

In the clean-clone CI run of commit ed7d182 the rf, model and modes benches took 840, 907 and about 630 s at ff_hot against 147, 447 and about 220 s at tt. At ff_hot the whole settled state's operating point failed its direct iteration (about 16 s), then dynamic and true gmin stepping, which met the thermal limiter's NaN (about 75 s), and source stepping found it in about 18 s; each .ac, .noise and .sp analysis solved it again the same way. The op alone of the rf bench's deck took 110 s as it was, 34 s with gmin stepping off, 255 s with 1000 direct iterations, and failed with fixed source steps (srcsteps = 10), in single runs of the deck from that CI run on an idle machine. The sleep state needs gmin stepping, since its source stepping fails at tt. The benches now try the settled state with the thermal nodes free by direct iteration alone, then the whole settled state by direct iteration and source stepping, then both with every stepping, then scratch (optran's first three entries). On commit 90c33ab with this change, rf, model and modes took 284, 305 and 519 s at ff_hot (modes for both supplies), each signoff sim -j 1 beside three others, and every figure of rf, model and modes at ff_hot printed the same to its last digit as in the CI run of commit ed7d182.

## Function bench past its 30 minutes at a cold corner

In the clean-clone CI run of commit 81a7d6c the function bench at ss_cold had not finished after 30 minutes, where the other corners took 301 to 372 s and the trim bench, whose circuit and calibration are the same, took 158 s at ss_cold. Copies of the CI deck run to 0.999 us, before any tone (development runs outside the project), took 115 s with the source at 0 V and more than 9 minutes with the source gated on v(done), so the source was changed to SIN sources by time (commit 43200d7). In the next clean-clone CI run the same bench then ran past 30 minutes at ff_cold instead, where it had taken 329 s before. Copies of that deck at ff_cold took more than 7 minutes with the sources at 0 V, and 117 s once its .meas lines were taken out. ngspice runs each par() expression of a .meas line as a behavioural source through the whole transient. The bench had 12 of them, products of the port, mixer and source voltages with a 5.2 GHz cosine or sine of time, six of them added for the transducer gain, and which corner they slowed seems to depend on small differences in the time steps (a guess, not reduced). The quadrature sums are now taken in the control section from the stored waveforms after the run, with the same windows, and a calibration that has not finished by 1.0 us sets the gain figures to -100 dB, which fails the gain rows. The SIN sources give the same waveform as before, each level stepping at a zero of the tone.

With the sums after the run the bench took 348 s at ff_cold and 385 s at tt, but at ss_cold it ran past 25 minutes of its own (development runs signoff sim function, one corner each, on the change after commit 43200d7). So the slow corner moved with details of the deck that change no figure. Printing the transient's progress showed where. At ss_cold the deck with the SIN sources reached 97 ns in 160 s, while the trim deck passed 487 ns in 70 s. The same deck with the two 50 ohm resistors to ground and no sources ran as fast as the trim deck, and with the sources held at 0 V DC it was as slow as with the tone. So the slow step comes from the matrix that the source's extra nodes make, not from any signal, and the trajectory is sensitive to the matrix's structure (a guess at the mechanism: pivoting that changes the round-off of an ill-conditioned node during wake-up, not reduced). The source is now the Norton equivalent of the 100 ohm source: 50 ohm a side to ground, as in the trim bench, and SIN current sources, which add no matrix entry. Up to 1.0 us the bench therefore solves the trim bench's matrix. The emf for the transducer gain is the known source waveform. In the clean-clone CI run of commit ed7d182 the bench took 270 to 304 s at every corner. A time-out of 60 minutes that commit 849f403 gave the bench as a guard was taken back to signoff's 30 minutes once this was seen.

## Calibration at ss_cold twelve times slower after a 0.5 mohm change

After the layout script's base paths moved from 1.2165 to 1.2160 ohm (the port pad that replaced CEX), the calibration transient at ss_cold ran past 18 minutes in the noise-views record and the trim bench past its 30 minutes in the model check, where the same deck with the older paths took 80 s. The two decks differ only in those two resistors. Over the first 0.3 us both took exactly 2,336 iterations and 909 time points, but 188 s against 16 s of analysis time (single runs on a loaded machine), so each matrix solution cost twelve times as much. Sparse 1.3 orders its pivots by their values, and the small change led it to an order with far more fill. With `.options klu` the slow deck took 13.6 s and with pivrel = 0.1 19.9 s.

KLU was tried first for every whole-circuit transient. In the clean-clone CI run of commit 0bb7b49 with KLU, three operating points that Sparse finds were lost (the trim at tt sample 5, the bias loop's wake-up state at ff_cold, and the modes bench's VDDD-absent transient at tt and 1.98 V), and this ngspice runs no .noise under KLU. Pivrel 0.1 with Sparse was tried next (commit c51adb5), and in its clean-clone CI run the modes bench at ss_cold passed its 20 minutes: its wake-up transient in the low mode took 544 s and the calibration at ss_cold and 1.98 V 468 s, against about 40 and 190 s elsewhere, and the trim at tt sample 10 took 750 s.

## Whole-circuit transients: KLU first, Sparse as the second try

Copies of the decks of the CI run of commit c51adb5 were run alone, one thread each, with only the solver options changed (development runs in /work/runs/piv and /work/runs/piv2). Sparse's time depends on its pivot order, and every pivrel had its slow decks:

| Deck | KLU | Sparse, pivrel 1e-3 | 1e-4 | 1e-2 | 0.1 |
|---|---|---|---|---|---|
| Calibration, ss_cold | 67 s | past 12 minutes (stopped) | 92 s | 87 s | 84 s |
| Wake-up in the low mode, ss_cold | 17 s | 25 s | not run | 25 s | past 10 minutes (stopped) |
| Trim, tt sample 10 | 79 s | 205 s | 174 s | 368 s | 750 s in CI, loaded |

The trim, function and sleep decks of all their corners and samples were then run over their first 300 ns alone. The sums were 453 s with KLU, 622 s at pivrel 1e-4, 691 s at 0.1, 701 s at 1e-2 and 1,539 s at the default 1e-3, where the decks at ss_cold and ff_cold took 4 to 16 times the others. With KLU each deck's results agreed with Sparse's to within 1e-4 of each figure, apart from averages of the logic's supply current of about 0.1 uA.

KLU's starting operating point failed on some decks where Sparse's converges, and which decks depends on KLU's own pivrel: at 1e-3 and 1e-4 the trim at tt sample 5, at 1e-5 and 1e-6 the trim and function at ss_hot and at tt. Every such start first meets the HBT thermal limiter's NaN in the sleep state at time zero and then fails its gmin and source stepping on a singular matrix. A transient operating point in its place took more than 6 minutes. The command benches run each transient under KLU first and, if it fails, again under Sparse at pivrel 1e-4, which costs the 10 to 20 s that the failed start took. A deck bench has no second try, because any ngspice error voids the run, so the trim, function and sleep decks were first left on Sparse at pivrel 1e-4, which had the fewest slow runs. On the next drawing of the core (CI run of commit 97b28c3, stopped) the trim at ss_cold ran past 22 minutes and the function bench at ss_cold past 12 minutes at that setting, where the other corners took 2 to 4 minutes. The three decks therefore now run as commands (benches/deck.py), through the same KLU-then-Sparse runs. Over their first 20 ns on that drawing, KLU's starting operating point failed only at tt sample 1, which then ran under Sparse (signoff sim trim at tt with two samples).

The bias loop bench at ff_cold then found no operating point for its .ac analyses from the end of a wake-up transient that KLU had solved, as in the CI run of commit 0bb7b49, although that state differed from Sparse's by at most 0.23 mV. Its .ac analyses now take the benches' sequence of starts, and it gave a phase margin of 57.305 degrees as before (signoff sim bias_loop at ff_cold).

## Model bench's trim law from operating points

The model bench read the trim DAC's law from three operating points of the whole analog circuit (codes 0, 31 and 31 with HALF), started from the settled state at the calibrated code. In the CI run of commit c51adb5 the first start failed at every corner, and at tt every start failed until the whole settled state with every stepping converged, 530 s in all. The law now comes from one transient that starts at the calibrated state and steps the logic ports through the three settings, 400 ns each, read over the last 50 ns of each. The bias settles to 0.003% within 100 ns of a code step (trim bench waveforms of that run). The model bench gave the same figures to the fourth decimal at tt, where the law's transient took 20 s, and at ff_hot its bias errors moved by at most 0.0024 points (signoff sim model at tt and at ff_hot on the change).

## Fixtures held CRST low after calibration

The command benches hold the logic ports of lna_analog at fixed levels to stand for the calibrated state, and held CRST low in every mode. The logic holds CRST high after DONE, which parks the comparator with its gain stage off, so the fixtures' comparator sat in a state that the circuit never has after calibration. It came to light when the end of the calibration transient was taken as the starting guess of the operating points in the nominal mode, in place of a wake-up transient of its own: the comparator's nodes did not match, and the model bench's operating point at tt failed its first two starts. CRST is now high in the active modes and low with EN low. With the calibration's end as the guess, the model bench's operating point at tt converged at the first start. On the change, the rf bench at ss_hot and the modes bench at tt and at ss_cold (both supplies) printed the same figures as the CI run of commit c51adb5, and the model bench at tt the same to within 0.0002 of each figure (signoff sim, one bench and corner at a time).

## Start-up sense HBT at VDD in sleep

The first version of the vr-sensing start-up (commit cee4ae5) put q2's collector straight on its PMOS diode. In sleep and with VDDD absent q2 carries nothing, so its collector rose to VDD, and the modes bench at tt and 1.98 V gave 1.77 V of VCE on q2 in both states, over the 1.5 V row (record run of make low-mode-supply, stopped and rerun). An NMOS cascode with its gate on active now limits q2's collector to VDD less a VGS, and a small NMOS grounds the collector in sleep, when the cascode is off. The wake-up transients at tt and ss_cold and at 1.62 and 1.98 V did not change (/work/runs/bias/wake_z3).

## Trim logic clocked in sleep with EN high

With MODE at 00 and EN high the code is held, but CLK still ran the 13 flip-flops of the search and their clock tree. The flow's power report at sg13g2_stdcell_slow_1p08V_125C, with the activity of that state taken from a simulation of the routed netlist, gave 8.69 uW (8.0 uA from VDDD), 7.6 uW of it in the flip-flops' clock pins and the tree (flow bench run /work/runs/sleep/flow0, on commit 8361ef9). The search's clock now passes the kit's clock-gating cell sg13g2_lgcp_1, whose enable is DONE inverted, so no flip-flop is clocked after DONE. EN low still clears the code without a clock. The logic then takes 0.46 uW in that state, of which 0.21 uW charges the CLK net itself (flow run /work/runs/sleep/flow2).

## Clock tree built ahead of the clock gate

The first routed run with the clock gate (/work/runs/sleep/flow1) built a tree on CLK ahead of the gate as well, because CLK also feeds the CRST gate. Its nine buffers, six of them delay buffers that balance the gate's branch against the CRST gate, took 3.4 uW with the flip-flops stopped. The flow's clock tree synthesis is now limited to the gated clock (CTS_ARGS with -clk_nets search_clock), so CLK drives the gate and the CRST gate directly. The flow still routes with no violation, and the least slack at the slow and fast corners with the 5% derate is 0.161 ns (hold).

## Power report blind to the closed clock gate

OpenSTA propagates the clock's activity through the clock-gating cell whatever its enable, so the report charged the gated flip-flops at 10 MHz. An activity set on the gate's output pin was ignored, and set_disable_timing on the gate's arc changed nothing. set_case_analysis on the gate's output crashed OpenROAD (signal 11 in Power::findActivity). The flow script now simulates the routed netlist with the kit's cell models in Icarus through each sleep state and reads the dumps with read_vcd, which overrides the clock's activity on every net. With EN low CLK is stopped, and a clock of one second stands in for it, because read_vcd needs a clock and the real one would lend CLK its own activity.

## VCAS still falling when the sleep with MODE at 00 was measured

In the first version of the sleep bench (tt, /work/runs/sleep/sleep_tt1 and the longer /work/runs/sleep/probe_tt) the VDD current averaged 596 uA over the first 0.4 us after MODE fell to 00, 6.7 uA over the next 0.4 us, 0.14 uA over the next, and 0.080 to 0.087 uA from 1.2 us to 4 us after. VCAS was still falling by about 20 mV/us from 1.58 V toward its EN-low level of 1.03 V, a time constant of some 30 us that the bench cannot afford. The bench now averages from 1.2 to 1.7 us after MODE falls, and, because the analog blocks sleep alike in both states, the VDD current with MODE at 00 is taken as the larger of that average and the EN-low one (0.20 uA at tt against 0.08 uA).

## Sleep current with MODE at 00 above 1 uA at ff_hot

With the clock gate in place, the sleep bench gave these currents from both supplies, the logic's current from the flow's power file included (runs /work/runs/sleep/sleep_ss_hot and /work/runs/sleep/sleep_ff_hot, schematic blocks and extracted core):

| State | ss_hot | ff_hot |
|---|---|---|
| EN low, CLK stopped | 0.289 uA | 0.557 uA |
| MODE at 00, EN high, CLK at 10 MHz | 0.675 uA | 1.200 uA |
| The logic alone with MODE at 00 | 0.427 uA | 0.496 uA |

At ff_hot the state with MODE at 00 is made of 0.347 uA from VDD (the EN-low figure, see the note on VCAS), 0.358 uA from VDDD in the deck (mostly the kit's CLK pin buffer switching at 1.32 V) and 0.496 uA for the logic, of which about 0.24 uA charges the 18 fF CLK net and 0.12 uA is leakage at 125 C. The stretch row is missed there by 0.2 uA. Nothing is mended yet. A shorter CLK net in the block or a CLK that the system stops after DONE would each cut part of it.

## Compression read on the port-referred gain

The power sweep, the model's P1dB and the function bench's gain at -22 dBm all divided the mixer voltage by the port voltage. At resonance that ratio is about the loaded tank over omega LE and hardly depends on gm, so when the input junction compresses the input only moves off its match, which the ratio does not see. The model's P1dB was -1.25 dBm at tt on that ratio (CI of commit 8bf43c9). Every compression figure is now the transducer gain, the mixer voltage over half the source emf, so the gain against the available power. On that basis the model bench gives a P1dB of -8.79 dBm at tt (a development run on commit c3e8500).

## Compression transients read before the input bias settled

After a step in drive the transistors' transducer gain keeps falling for about 100 ns. The rectified base current moves the input bias through RB (7.3 kohm) on the base node's capacitance, mostly the 3 pF coupling capacitor, with a time constant of 19.6 ns at tt. In the model bench's transient at tt (-30 dBm for 10 ns, then -10 dBm) the gain at -10 dBm falls from 18.84 dB just after the step to 18.34 dB in the window from 32.5 to 40 ns, and it settles at 18.105 dB in a 150 ns run of the same deck (the model bench's deck at tt run for 150 ns outside the project, a development run). Against 18.754 dB at -30 dBm, the last 10 ns of a 30 ns level gave 0.40 dB of compression where the settled value is 0.65 dB. A power sweep with 30 ns a level read the same way therefore puts P1dB too high.

The model bench and the power sweep now take each level's settled gain from its last three windows of 7.5 ns, assuming one decaying exponential (Aitken's extrapolation). Where the drift does not decay that way, the model bench stops and the sweep keeps that level's last window with a printed note. From the first 40 ns the extrapolation gives 18.100 dB at tt, 0.005 dB from the 150 ns run.

## Model's trim one code above the transistors' at ss_hot

The model's residual bias error now comes from its own chain: the DAC's law as the replica sees it (the whole analog circuit held at codes 0 and 31, and 31 with HALF), the comparator's DC trip (lna_comparator alone on a replica cascode of 20 units), the base currents of the replica and its cascode, and each side's tracking of the replica from the drawn core block. At ss_hot (model bench, commit f869e09, a development run) the chain puts the trip at code 29.07, so its search ends on code 29 and its worse side is +1.39% off. The transistors' calibration ends on code 28, and at that code the whole circuit carries 2.4990 mA a side (-0.04%), which the chain's law and tracking reproduce within 0.01%. The trip lies 0.07 of a step (0.10% of the current) above the edge between codes 28 and 29, far below the 0.65% step that the comparator bench shows it resolves. The transistors' decision at that edge is therefore set by the comparator's dynamic resolution and the settling of each trial code, which the DC chain does not hold (a guess, not reduced). The difference of 1.43 points is outside the model's 0.5-point claim for the nominal trim. The model bench prints the fractional trip code (model_trip_code) so that a trip this close to an edge can be seen.

In the model check on commit 978c57a (record The model against the transistors) the transistors end on code 28 at ss_hot and the model's trim is within 0.00 points of theirs, and within 0.07 points at every corner. The trip's distance from a code edge still decides where the two can part.

## Model's P1dB at tt on the transducer gain

On the transducer gain the power sweep at tt (record Compression of the transistors, each level's settled gain) gave a P1dB of -5.87 dBm, and the model bench -8.79 dBm (side p), 2.9 dB pessimistic, outside the model's 2 dB claim. That record predates the drawn base, middle and output paths in the extracted core (commit b415fbb), which took the small-signal transducer gain from 18.76 to 18.06 dB. On commit e4f6cc7 the model bench gave -9.85 dBm, its model_compression row 0.965 dB at -10 dBm against 0.714 dB of the transistors, 1.83 dB apart in level (development run model_tt_before).

The case was reduced at tt with decks built from that run's header and extracted core, outside the project: the drawn core with lna_analog's passives, the bench's mixer load and a 100 ohm source, VBIAS, VCAS and REPC on ideal sources at the circuit's operating point, a staircase of 5.2 GHz tones (-30 dBm for 10 ns, then 40 ns a level), each level's settled gain from its last three 7.5 ns windows as in the sweep. One thing was varied at a time:
- VCAS held (development run r1_held): the gain falls 0.090, 0.337, 0.696, 0.905, 1.101, 1.585 and 2.648 dB at -20, -14, -10, -8, -6, -4 and -2 dBm, so P1dB is -7.03 dBm. At -10 dBm the whole circuit compresses 0.714 dB, so the bias network adds little there.
- VCAS from lna_cascode_bias (development run r2_free): the same within 0.006 dB up to -6 dBm, where VCAS has fallen 10 mV; at -4 and -2 dBm VCAS falls 80 and 234 mV and the gain falls 1.387 and 1.787 dB. Holding VCAS does not set P1dB at tt.
- The junction in those runs at -10 dBm (side p): 46.87 mV of drive at the core's ports, the mean emitter current up from 2.524 to 3.271 mA, the mean port VBE down 7.26 mV and 0.451 VT at 2f. The model gave 47.57 mV, 3.308 mA, -9.49 mV and 0.461 VT, so its DC and 2f balances were close. With the transistors' own drive, mean current and 2f, an exponential of IC / VT needs a shift of -9.30 mV and keeps 0.820 of its small-signal transconductance; the transistors keep about 0.856. The law of the junction, not its feedback, is what differs.
- The drawn core's DC law, emitters grounded and bases on one swept source (development runs dc_law and dc_law_cold): at the operating point the emitter current's logarithmic slope is 0.93 of 1/VT (0.92 with self-heating off), 0.84 at 0.80 V (8.3 mA a side) and 0.74 at 0.82 V. The kit's npn13G2 model gives the causes: nf = 1.018, re = 28.5 ohm a unit (0.475 ohm a side of 60 units) and ikf = 2.25 mA a unit (sg13g2_hbt_mod.lib).
- The core's junctions alone, driven by an ideal 5.2 GHz voltage on a fixed DC base (development run jdrive): at 47 mV the emitter admittance's real part rises by 1.2656 times and the mean emitter current reaches 4.290 mA. The quasi-static law with self-heating off gives 1.2687 times and 4.292 mA, with self-heating on 1.289 times and 4.372 mA. The kit's thermal time constant, rth cth = 11.4 kK/W times 0.43 pF, or 4.9 ns a unit, holds the temperature through a cycle.

With the model's network at tt and this law (offline runs of the model's equations on model_tt_before's inputs), the compression at -10 dBm is 0.965 dB with the exponential, 0.800 dB with the self-heated law and 0.770 dB with the law at the operating temperature. The base current's own law through RB, rather than RB over beta on the emitter current, moves it by 0.012 dB.

The model now takes each side's junction from its law (JunctionLaw and law_compression in model/lna_model.py). The model bench sweeps the drawn core's emitter and base currents from 0.25 to 1.05 V at the ports with every HBT's self-heating off, centres the law where it carries the side's operating current, and balances it at DC through RB (the block's drop across it over the law's base current) and the emitter's DC path (LE's and the wiring's resistance), and at 2f through the common-mode return without the junction's own transconductance. On commit 192c80d the model bench gives a P1dB of -8.25 dBm at tt (side p; side n -7.05 dBm), and its model_compression row 0.762 dB at -10 dBm against 0.714 dB of the transistors, 0.39 dB apart in level (development run model_tt). At ss_hot it gives -9.79 dBm (side n -9.35 dBm), where the exponential gives -11.11 dBm on that run's inputs (development run model_ss_hot, the exponential offline). The power sweep of the whole circuit at tt on commit e4f6cc7, whose extracted core is the one of these runs, gives -7.30 dBm, and -5.90 dBm from each level's last window alone (development run sweep_tt, sweeps/compression.py of that commit). Its gain falls 0.094, 0.342, 0.716, 0.932, 1.128 and 1.408 dB at -20, -14, -10, -8, -6 and -4 dBm, and the model's (side p, from -30 dBm) 0.092, 0.360, 0.762, 1.025, 1.292 and 1.527 dB. The model is now 0.95 dB pessimistic at tt, within its claim. Against the record's -5.87 dBm, taken on the core before the drawn paths, it is 2.38 dB off. The record is not made again here, so the other corners have no transistor figure to compare.

With CEX at 150 fF (commit 978c57a) the model check gives the model's P1dB within 1.01 dB of the record Compression of the transistors at all five corners, -10.01 against -9.85 dBm at tt and -2.77 against -1.76 dBm at ff_hot, where the difference is largest (record The model against the transistors).

What the model still leaves out:
- The junction's charges under drive. A quasi-static describing function of the core's small-signal base and emitter admittances at 5.2 GHz against the DC base voltage (development run cv_law) matches the fixed-bias drive within 0.16 mS up to 47 mV, and with it the model falls 0.696 dB at -10 dBm, as the transistors do. But at -6 and -4 dBm it falls only 0.88 and 0.80 dB, and from -30 to -6 dBm the imaginary part of its input impedance rises by 0.1 ohm, where the reduced case's rises by 3.25 ohm and the model's without the charges by 4.3 ohm, so it is not in the model. Why the charges that match at a fixed bias overshoot in the network is not found.
- The fall of VCAS, which matters at tt from -4 dBm up.

## Model's IIP3 at tt on the redrawn core

On the core with each side's base line over its own dummy row, LB at 2.2 nH and RT at 230 ohm, the model bench gives an IIP3 of +8.40 dBm at tt (+13.12 dBm on the P side's half-circuit and +8.40 dBm on the N side's) and +1.23 to +2.60 dBm at the other corners (CI run of commit 338649a). The transistors' two-tone transient at tt gives +0.44 dBm (record Two-tone intercept of the transistors, commit 338649a), so the model is 7.96 dB high there, against the 3 dB that its check claims. The model's P1dB at tt is -7.75 dBm, and an intercept 16 dB above the 1 dB point, where the other corners sit 5 to 13 dB above it, points to a near cancellation of the model's third-order term at tt. A guess at the cause, not reduced: the model's term from the base network at the tone spacing, whose sensitivity the model already gets with the wrong sign (see Model's compression and intercept against the transistors at tt), cancels the input junction's own term at this bias and match. The row is a stretch row at -10 dBm and the transistors meet it by 10.4 dB, but the model's figure at tt is not to be trusted.

## Sleep-gmin record: active modes at ss_cold_gmin in saturation

make sleep-gmin on commit 338649a was stopped after about 25 minutes, before it wrote its record. Its run at ss_cold_gmin (gmin 1e-15, no 1e12 ohm shunts, 1.62 V) gave at most 1.084 V of VCE with EN low and with VDDD absent, the states the record is for. Its active modes failed every operating-point start except the last one, which takes the ramped transient operating point, and sit with the input units at 0.07 to 0.11 V of VCE and side currents 4 to 9% low (1.43, 2.40 and 3.23 mA). The modes bench at the sign-off's gmin reaches no such state (0.52 V at worst at ss_cold in the CI run of commit 338649a), and the record of commit bc6c4c2 gave 0.53 V there. The ramped start is known to settle in a state without gain (the benches' sequence of operating-point starts), so that state is a guess at the cause, not reduced. The record stays in the list of open items.


## The shipped netlists loaded only inside the project's benches

netlist/lna_analog.sp included its emitter paths as `$ROOT/netlist/lna_emitter_paths.sp`, and netlist/lna.sp named the compiled trim logic in d_cosim's sim_args as `$ROOT/build/rtl/lna_trim`. The benches put the project's root in place of `$ROOT` before ngspice read either file, so no bench met the fault. A deck of one's own that includes the two netlists stops at the include with ROOT unset ("Cannot read environmental variable ROOT"). With ROOT set, the include loads, but sim_args is neither expanded nor left in its case: in a reduced deck (the d_cosim instance alone, run from /tmp) ngspice handed `$root/build/rtl/lna_trim` to Icarus's vvp, and a literal path with capitals reached vvp in lower case. vvp prints "Unable to open input file.", ngspice only warns "mismatched XSPICE/co-simulator input counts: 5/0", and the transient runs on without the logic.

Fix: lna_analog.sp includes lna_emitter_paths.sp by its bare name, which ngspice looks for in the including file's folder; lna.sp names the logic `lna_trim`, which vvp opens from the folder where ngspice runs, and a deck of one's own links build/rtl/lna_trim there (datasheet, Simulating the IP). The benches resolve the netlists' relative includes from the netlists' folder and link the logic into each run folder, and a run whose log holds either of vvp's or ngspice's lines above now fails. make test runs the datasheet's example deck from a folder outside the project, with capitals in its path and ROOT unset.
