Design review
=============

The first architecture of the amplifier was reviewed before design by reviewers who had no part in it. They worked concrete cases
through it by hand and by reading the kit's models, and reported DR1 to DR9. A second reading of the architecture added R1 to R3,
a review of the first landing added R4 to R9, and a reviewer with no part in the comparator's change or the floorplan read both
before the core was drawn and reported R10 to R19. Each row gives the failing case, its severity, the fix in the design and the
run that covers it.

Sign-off figures come from the run of `.ci/run` in a clean clone of commit f2324fb (2026-12-24), which simulates the extracted
core with the other blocks as schematics. Records name their make target. The comparator bench ran as
`signoff sim signoff/lna.toml comparator --corner ss_cold,ff_hot` on the same commit.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - DR1
     - The DC resistance of LE (Q 10) lowers the core's current but not the replica's, and an m:1 mirror against 50
       uA trims the core low, so every corner misses the core current row before mismatch.
     - blocking
     - The replica has an emitter resistor RER equal to n/m of LE's resistance and a side's drawn emitter wiring,
       less the replica's own wiring, and its own cascode on VCAS. The comparator's mirror ratio is 3.333 mA to 50
       uA, exactly 200 to 3.
     - The trim bench prints each side's current against the replica's times n/m (replica_tracking_pct): 0.002% at
       tt, 0.56% at ss_cold, 0.18% at ss_hot, 0.53% at ff_cold and 0.50% at ff_hot. See R15 for RER's material.
   * - DR2
     - The diode that sets VBIAS drops no base current while the core drops IB RB, and a (VDD - VSG)/R reference
       follows the supply, so the untrimmed current moves by -30 to +40% and the search pins at code 0 or 31.
     - blocking
     - The diode's base is fed through RBD = RB n / n_d and its emitter through RED (eight times RER), the reference
       is VBE over rppd with a start-up circuit, and the DAC's range is set from the measured spread with two codes
       of margin at each end.
     - The trim bench prints final_code: 14 at tt, 13 at ss_cold, 28 at ss_hot, 3 at ff_cold and 14 at ff_hot, never
       0 or 31. The untrimmed error reaches 26.8% at ff_cold and 17.8% at ss_hot. The reference settles within 2% in
       at most 0.32 us (ss_hot), and the bias loop has at least 58.0 degrees of phase margin (ff_cold).
   * - DR3
     - A search that keeps a bit while the replica is below the target leaves up to one LSB, and ten mismatch samples
       reach about 2.5 sigma, so the mismatch row is likely to fail.
     - major
     - The search rounds by the half-LSB cell (see R1 for the order of HALF), and the budget is set at 2.5 sigma.
     - The core_current_mismatch row runs ten samples in CI: the worst side error is 2.56% against 5%. The 50-sample
       record (make trim-mismatch) gave 0.12 to 2.63% at tt, and 0.31 to 3.39% (median 1.18%) over 49 samples at
       ff_hot, where sample 40 found no operating point (listed as open).
   * - DR4
     - At -22 dBm the input junction, not the output swing, compresses, and with 330 fF at the input P1dB is about
       -21.6 dBm at tt and -24.6 dBm at ff_cold.
     - major
     - CEX (cap_cmim, base to emitter) was 377 fF, to bring the input to 600 fF. On the drawn core the wide base
       lines load the input as well, and the noise figure needed the optimum source resistance back (see R20 and
       R32), so CEX went to 150 fF and then out, and the input is the units' own capacitance and the base lines'.
       Compression is read on the transducer gain, the mixer voltage over half the source emf, in every bench and
       record. The model bench balances the drawn core's own junction law (its emitter and base DC currents against
       the port voltage, swept with self-heating off) at DC through RB and the emitter's DC path, at f, and at 2f
       through the common-mode return, and clips the output at the cascodes' DC knee.
     - Record Compression of the transistors (make compression-sweep, commit 4a7823c, no CEX): P1dB against
       available power is -11.85 dBm at tt, -13.19 at ss_hot, -13.37 at ss_cold, -1.99 at ff_cold and -2.71 at ff_hot (run again
       with KLU after the first run passed its 120 minutes), at least 8.6 dB above the -22 dBm limit (with CEX at 150 fF, commit 94a98e5: -9.85, -11.78,
       -11.96, -2.19 and -1.76 dBm). Record The model against the transistors (make model-check) was last made on
       commit 978c57a with CEX at 150 fF and has not been made again without CEX; the CI's model rows run on the
       present core. On the earlier, port-referred basis the model gave -1.25 dBm
       at tt (CI of commit 8bf43c9), which hid the junction's compression.
   * - DR5
     - In sleep and with EN low, VCAS at 0.88 VDD and no bias let the input HBTs reach 1.51 to 1.57 V at 1.98 V.
     - major
     - A sub-microampere path holds VCAS at about 0.55 VDD in sleep, and the comparator holds the replica's collector
       at VDD (see R3).
     - The modes bench judges EN low from an operating point at 1.98 V, every HBT's VCE: at most 1.38 V (ss_cold),
       and 1.23 V at tt. With gmin 1e-15 and no 1e12 ohm shunts (make sleep-gmin), the largest VCE at 1.98 V is 1.27
       V (ss_cold) and EN low gives 1.25 V.
   * - DR6
     - Half an LSB (0.4 uA) on 60 to 100 fF, starting 0.3 to 0.5 V from the trip point, needs 43 to 120 ns, so the
       code lands 4% off at ss.
     - major
     - The logic drives CRST, which joins the comparator's node to its trip reference for the first half of each
       period.
     - The comparator bench steps by the least half LSB of the DAC (0.65%) from either previous decision at ss_cold
       and ff_hot: no wrong decision, resolved within 12.8 ns (ss_cold) and 14.7 ns (ff_hot) of the end of the reset
       phase.
   * - DR7
     - With VDD up and VDDD absent the level shifters float, so the bias can run with VCAS collapsed.
     - major
     - SLEEP is decoded from SEL in the VDD domain and lna_level_up gives 0 without VDDD; EN is raised only with both
       supplies in range.
     - The modes bench drops VDDD to 0 from the EN-low operating point at 1.98 V: every shifted control stays below
       0.1 V, SLEEP stays high, and every HBT's VCE stays at most 1.38 V (ss_cold).
   * - DR8
     - A signed error fails a row that has only a max (a core 1.1% low printed as -1.1).
     - minor
     - Every error is printed as a magnitude and every current as a positive number.
     - The tests of the measurement code feed -3% and +3% and expect 3 both times, in either order of the sides.
   * - DR9
     - A DC-coupled 2 kohm load draws 0.9 mA a side; S11 was -10.7 dB at ff_cold with LB's loss left out.
     - minor
     - The load is AC-coupled; LE is set with LB's resistance included.
     - The rf bench at every corner: S11 at most -13.1 dB in the band (ff_cold).
   * - R1
     - The half-LSB cell only adds current, so with HALF on during the search the final error is -0.5 to -1.5 LSB.
     - major
     - HALF is low during the five decisions and high from DONE onwards in every active mode.
     - The logic bench checks that the final current lies within half an LSB of the target for 65 targets.
   * - R2
     - Emitter wiring of 1 ohm more on a side than the scaled replica path lowers the core current by about 5%, and a
       capacitance-only extraction hides it.
     - major
     - The layout script computes each drawn emitter path's current-weighted resistance, the benches add it between
       the extracted core and LE or ground, and RER takes up what the replica's wiring has beyond n/m of a side's.
     - The trim bench on the extracted core with those resistances: core error at most 0.74% (ss_cold) at the five
       corners and replica tracking at most 0.56%.
   * - R3
     - Holding the replica's collector low in sleep forward-biases the replica cascode's base-collector junction,
       which clamps VCAS near 0.6 V and overstresses the core cascodes.
     - major
     - The comparator holds REPC at VDD in sleep.
     - The modes bench's states at 1.98 V (EN low, VDDD absent): the cascodes see at most 1.38 V (ss_cold), and VCAS sits at 1.13 V.
   * - R4
     - With CEX in place no unit count gives a 50 ohm noise optimum, and 48 bare units at 52 uA have an optimum of
       about 72 ohm.
     - major
     - 60 input units a side at 41.7 uA and an 80-unit replica, so n/m stays 3/4; CEX keeps the input at 600 fF or
       more, and LE (0.476 nH), LB (1.56 nH) and the tank are re-centred.
     - The rf bench prints the bare side's Ropt: 53.4 ohm at tt (49.0 to 57.5 over the corners); the side's Zopt with
       CEX, 10.3 + j47.4 ohm at tt; NFmin 0.32 dB and NF 2.23 dB at tt, NF 3.27 dB at ss_hot. The mismatch between
       Zopt with CEX and the 50 ohm match costs about 1.9 dB of NF at tt, which is the price of the compression
       margin.
   * - R5
     - The wake-up state was read from print all, whose columns cut node names, so most nodesets were dropped and no
       operating point of the RF benches converged at ff_hot.
     - major
     - wrnodev writes the wake-up state under full names.
     - The rf bench at all five corners: gain at least 16.96 dB (ss_hot), NF at most 3.27 dB (ss_hot), S11 at most
       -13.1 dB (ff_cold), K at least 3.57 and delta at most 0.986.
   * - R6
     - An extracted npn13G2 takes the model's default self-heating, so the tied-off dummies of the drawn core could
       bring back the thermal limiter's NaN.
     - major
     - layout/quiet_dummies.py derives the simulated netlist from Magic's by setting selft = 0 on exactly the 64
       instances whose terminals share one net, and fails on any other count; nothing else changes.
     - Every row of lna on the extracted core at five corners and ten mismatch samples. The unmodified netlist also
       converged at tt, ff_cold and ff_hot with the same results, so the fix is a precaution.
   * - R7
     - The comparator was a simple mirror into an auto-zeroed inverter, and its offset budget did not close once
       cascoded.
     - major
     - Cascoded wide-swing mirrors: a 1:1 NMOS mirror of IREF and a PMOS mirror of exactly 200:3 fingers of 46/3 um,
       both output devices cascoded, into a push-pull gain stage. The DAC's step is set from the re-centred core's
       spread with two codes to spare at each end.
     - make comparator-mismatch (50 samples at tt): offset sigma 0.224% of the target, mean -0.035%. The 10-sample
       row in CI: worst side 2.56%. The trim bench's codes run from 3 to 28.
   * - R8
     - After DONE the comparator's first stage rested at mid-rail, drawing crowbar current and leaving CMP free to
       toggle.
     - minor
     - The logic holds CRST high while the bias settles and after DONE. The gain stage is then off with its output
       pulled low, CMP sits at a rail, and the replica and the mirrors stay on, so VBIAS does not move.
     - The trim bench prints the parked state after DONE: the gain stage at 0.4 uV and CMP at VDDD (1.2 V) with 0.4
       pV of swing at tt, and the same at the other four corners.
   * - R9
     - The emitter wiring's tolerance was set at tt, but ff_cold is more sensitive (8.3% for 1 ohm).
     - major
     - The replica's drawn network is n/m of a side's within 0.001 ohm side-referred, and RER takes up the drop and
       stack to RER (0.245 ohm in all) at tt.
     - The trim bench on the extracted core at ff_cold: 0.47% of core error and 0.53% of replica tracking.
   * - R10
     - Only the output devices were cascoded, so the IREF mirror's diode sits at VDS = VGS while its output sits near
       saturation, and its output runs 1 to 4.5% below IREF at ss_cold.
     - major
     - The NMOS mirror is wide swing too: both mains (140/14 um) have cascodes on one bias, so both sit at the same
       VDS.
     - make comparator-mismatch: mean offset -0.035% at tt. The trim bench: core error at most 0.74% at the five
       corners.
   * - R11
     - The kit draws l and w of every hv MOS once per instance (3 nm sigma), so a mirror of one 200-finger and one
       3-finger instance has 0.16 to 0.23% of offset from length alone.
     - major
     - Every finger of the PMOS mirror is its own instance.
     - make comparator-mismatch: sigma 0.224%, where one instance per side gave 0.31%.
   * - R12
     - An offset sigma of 0.25% needs a very large comparator at the gm/ID that the ss_cold stack allows, and the
       IREF gate's charge could then outlast the settling wait after sleep.
     - major
     - The 0.25% target was kept with large devices (1960 um2 for each NMOS main, 3 x 138 um2 for the PMOS output
       fingers). The replica mirror's gate is held low in sleep and lifted by a diode from REPC at wake-up.
     - make comparator-mismatch: sigma 0.224%. The trim bench decides every bit right at the five corners (codes 3 to
       28, core error at most 0.74%).
   * - R13
     - A source-follower level shift of REPC needs more than the stack leaves at ss_cold, and a resistor shift forms
       a poorly damped loop with the mirror gate.
     - minor
     - A resistor shift of about 0.22 V (50 uA in rppd) bypassed by 9.6 pF, with a matched 50 uA source that returns
       the shift current.
     - REPC at ss_cold is 0.99 V in the comparator alone; the trim bench at ss_cold: core error 0.73% and replica
       tracking 0.56%.
   * - R14
     - The architecture's text gave the mirror ratio as m times 52 uA to 50 uA, which with m = 80 would run the core
       25% high.
     - minor
     - The ratio is 3.333 mA to 50 uA, exactly 200 to 3 fingers.
     - The trim bench's core error at the five corners (at most 0.74%).
   * - R15
     - RER (rsil) follows the resistor corner and temperature while LE's resistance is constant, so the replica
       tracked a side 3.4% off at ff_cold.
     - major
     - RER is six rppd strips of 31.9/0.5 um and RED one of 23.9/0.5 um; the heads, which do not follow the process
       corner, offset the body's drift.
     - replica_tracking_pct on the extracted core: 0.53% at ff_cold and 0.18% at ss_hot, where rsil gave 3.43% and
       1.14%; 0.50% at ff_hot, where rsil gave 0.29%.
   * - R16
     - The kit cell's substrate ring has no contact, so an array tied only at its edge leaves its centre units 40 to
       70 um from a tie (LU.b) and the substrate terminal floating in LVS.
     - minor
     - Every unit's ring carries contacts on its centre line, 0.37 um from TRANS, and a Metal1 mesh ties the rings to
       GND.
     - make layout-check finds no LU.b fault; DRC and LVS of signoff/lna_core.toml pass.
   * - R17
     - A tap-to-unit resistance does not define the bias of many units on one bus; the current-weighted mean drop
       does.
     - minor
     - The layout script computes R_eff = sum of R_s (N_s/N)^2 for each path.
     - The layout script's tests check the sums on small networks with known answers. The drawn paths are 0.160 ohm
       (P), 0.158 ohm (N) and 0.245 ohm (replica, to REPG).
   * - R18
     - The capacitance-only extraction hides the emitter bus's inductance, which the review put at 30 to 40 pH.
     - minor
     - The layout script estimates each side's partial inductance (7.2 pH as drawn) and the benches add it in series
       with LE.
     - The rf bench on the extracted core with it: S11 at most -13.1 dB and gain at least 16.96 dB.
   * - R19
     - Interleaved base runs load the input with about 120 fF, which lowers the input's real part.
     - minor
     - Each collector track lies on the far side of its column from the unit's own base track, which keeps the base-
       collector wiring near 6 fF; BP carries 55 fF to ground.
     - The rf bench on the extracted core: S11 at most -13.1 dB (ff_cold), -18.5 dB at tt.
   * - R20
     - The extracted core carried no base wiring resistance. Each side's 60 bases hung on a 0.6 um Metal4 line fed
       from one end, about 9 ohm a side, which took the noise figure at ss_hot from 3.27 to 3.79 dB.
     - blocking
     - Each base line is a 4 um band on Metal4 and Metal5 fed near its centre by two Metal5 trunks from CEX's top
       plate. The layout script solves the base, middle and output lines with each unit's share of the current and
       writes the paths beside the emitter paths, and layout/wiring.py cuts them into the extracted core after CEX.
       The base paths are 1.22 and 1.12 ohm, the middle paths 2.06 and 2.04 ohm, the output paths 3.70 and 2.21
       ohm. The wider lines' capacitance and CEX's 377 fF put the noise optimum at 10 ohm, so CEX is now 150 fF with
       LB at 1.9 nH and RT at 238 ohm.
     - The rf bench at every corner runs on the wired extracted core. Development runs on commit 94a98e5 gave NF
       2.07, 2.97 and 1.34 dB and S11 -14.6, -12.5 and -12.6 dB at tt, ss_hot and ff_cold.
   * - R21
     - Compression was read on the mixer voltage over the port voltage, which hardly moves when the input junction
       compresses.
     - major
     - The power sweep, the model's P1dB and the function bench read the transducer gain, the mixer voltage over
       half the source emf. Each level's settled gain is extrapolated from its last three windows.
     - Record Compression of the transistors (make compression-sweep, commit 94a98e5) at five corners, from -40
       to +2 dBm, each level's gain settled: P1dB from -11.96 dBm (ss_cold) to -1.76 dBm (ff_hot). The function
       bench prints the transducer gain at -40 and -22 dBm.
   * - R22
     - The start-up's sense device lost to its fixed sink in the low mode at 1.98 V, so the kick stayed on and the
       low mode's side current rose 9.4% from 1.8 to 1.98 V.
     - major
     - A second reference HBT senses vr and its current, mirrored twice over, holds the sense node at VDD against the
       sink in every mode, corner and supply. The kick feeds the compensation capacitor directly.
     - The modes bench prints the kick's margin below its threshold in every active mode. Record Modes at both ends
       of the supply (make low-mode-supply, commit e4f6cc7): from 1.62 to 1.98 V the low mode moves
       by 0.52, 0.57 and 0.51% of its target at tt, ff_cold and ss_hot, and the kick stays at least 0.568 V below
       its threshold.
   * - R23
     - MODE = 00 with EN high keeps the code while CLK runs, but the sleep bench measured only EN low with CLK stopped,
       and the co-simulated logic draws no supply current, so the clocked flip-flops (8.0 uA from VDDD at 10 MHz by
       the flow's power report) were in no figure.
     - major
     - The search's clock passes the kit's clock-gating cell, which closes at DONE, and the clock tree is built below
       the gate only. The flow script writes the logic's power in each sleep state at the slow library, from the
       routed netlist's simulated activity, to a committed file that the sleep bench adds to its supply currents.
     - The sleep bench prints both states and the larger as its figure at ss_hot and ff_hot; the logic bench checks
       that the gated clock stays still after DONE; the flow bench routes with no violation.
   * - R24
     - The model's nominal bias error was copied from the transistors, and its agreement row compared small-signal
       gain, which hardly depends on gm, so neither could fail.
     - major
     - The model's trim comes from its own chain (the DAC law as the replica sees it, the half-LSB cell, the
       comparator's DC trip, the base currents and each side's tracking of the replica). The project row
       model_compression compares the model's compression at -10 dBm with a transistor transient in the same bench
       at tt.
     - Record The model against the transistors (make model-check, commit 978c57a): the model's nominal trim is
       within 0.07 points of the trim bench at five corners (0.5 claimed). Its low mode at ff_cold and high mode at
       ss_hot miss the 1-point claim by 0.20 and 0.27 points, which stand as open items. model_compression gave
       0.07 dB at tt in that run.
   * - R25
     - LE's series resistance stands at DC, and the trim copies it through RER, so the trimmed current rests on a
       DC resistance that only the lumped model fixes.
     - major
     - The datasheet states the 1.56 ohm that the trim assumes and the current's sensitivity to it.
     - Record Trimmed core current against LE's DC resistance (make le-resistance, commit 338649a): -4.76%/ohm at
       tt and -8.85%/ohm at ff_cold, so 0.5 ohm would run the core 5.7% and 9.2% high; the code does not move.
   * - R26
     - CI took 2,299 s on 8 cores, with about 100 s lost at ss_hot in each command bench to a first operating-point
       start that failed.
     - minor
     - lna_bias's reference HBT runs without self-heating, whose thermal limiter met NaN at the ss_hot start. A
       start that may not take the transient operating point runs without it, ngspice quits at the first failed
       analysis, and gmin stepping comes after the starts without it. The command benches solve the whole
       circuit's transients under KLU and run a transient again under Sparse at pivrel 1e-4 only if KLU fails, and
       the trim, function and sleep decks run as commands so that they do the same (see Design failures). The nominal
       mode's operating points start from the calibration's own end instead of a second wake-up, the model's trim
       law comes from one transient instead of three operating points, the function bench reads 5 ns windows of
       its tone, and lna_core's sign-off runs beside lna's. The model's planted fault aims at the function bench at
       tt.
     - Met. The clean-clone CI run of commit 338649a, on the redrawn core, ended SIGNOFF PASS on lna and lna_core
       in 1,198 s on 8 cores (spec 886 s, faults 194 s), and that of commit 17b1a29, on the drawing before it, in
       1,268 s (spec 906 s, faults 252 s) with two rf runs of a trial drawing beside it for part of that time. Before
       the change, the run of commit ed7d182 took 2,009 s and that of 90c33ab 1,749 s, and on the core without CEX
       with pivrel 0.1 the run of c51adb5 failed after 2,487 s, when the modes bench at ss_cold passed its 20
       minutes.
   * - R32
     - The drawing cost 0.38 dB of noise at tt and 0.54 dB at ss_hot through capacitance alone, and CEX was
       thought to cost little.
     - major
     - CEX is taken out. With the drawn base lines' own capacitance on the input, none, 75 fF and 150 fF were
       each re-centred with LB and RT on the wired extracted core, and none gave the least noise figure at ss_hot
       (development runs of the rf bench on commit 4cb9a6c with the extracted core's CEX and RT edited: 2.67 dB
       without CEX and LB 2.28 nH, 2.82 dB at 75 fF and LB 2.07 nH, 2.97 dB at 150 fF and LB 1.9 nH). The core
       was then drawn again so that no track crosses the other side's units: every column holds ten units of one
       side, and each side's base line is TopMetal2 over its own row of dummies, fed at the cell's left edge, which
       also takes the replica's lines away from the P side's base (see Design failures, Noise figure of the drawn
       core: the base node's wiring). LB (2.2 nH, 7.19 ohm at Q 10) and RT (230 ohm) were centred again on that
       drawing for the match at ff_cold and about 19 dB of gain at tt. LE is unchanged, so RER, the DAC and the
       replica's tracking stay as they were.
     - Record Noise figure in three views of the core (make noise-views, commit 338649a), schematic, extracted
       capacitance only and wired, in dB: tt 1.508, 1.598, 1.687; ss_cold 1.240, 1.308, 1.389; ss_hot 2.061,
       2.241, 2.358; ff_cold 1.054, 1.081, 1.145; ff_hot 1.741, 1.832, 1.924. The drawing costs 0.18 dB at tt and
       at most 0.18 dB at the other corners except ss_hot, where it costs 0.30 dB, so the 0.2 dB asked is not met
       there after three drawings (narrower tracks and line, CEX taken out, the new floorplan). What remains on each
       base net is about 67 fF to ground and 34 fF to its own emitter, in the array's tracks and each unit's base
       wiring. Record Noise cost of the drawn core's capacitance (make parasitic-record, commit 338649a): no single
       group now costs more than 0.06 dB (each base line to its own emitter, 0.03 dB at tt and 0.06 dB at ss_hot).
       In the CI run of commit 338649a the rf bench gives NF 1.69 dB at tt and 2.36 dB at ss_hot against 1.90 and
       2.67 dB on the drawing before it (CI of commit c51adb5). Record Compression of the transistors (make
       compression-sweep, commit 4a7823c, on the drawing before the redraw): P1dB against available power -11.85 dBm
       at tt and -13.37 dBm at worst (ss_cold), at least 8.6 dB above the -22 dBm limit; it was not made again on
       the redrawn core, where the model gives -11.32 dBm at worst (ss_hot, CI of commit 338649a).
   * - R33
     - With the base lines' capacitance to ground taken out of the extracted netlist, K fell to -1.47 at 18.6 GHz
       at tt on the core of the review; the input's real part at 17 to 20 GHz was held positive by that parasitic.
     - major
     - The input was re-centred with CEX at 150 fF (R20), then without CEX, and again on the redrawn core (R32).
       The circuit holds K well above 1 by itself, so no damping element was added; the record takes the parasitic
       out at every corner.
     - Record Noise cost of the drawn core's capacitance (make parasitic-record, commit 338649a): with only the base
       lines' capacitance to ground taken out, K's least value from 1 to 20 GHz is 19.5 at tt, 18.2 at ss_cold,
       16.8 at ss_hot, 24.3 at ff_cold and 21.5 at ff_hot, and the input's least real part is at least 31.5 ohm.
       On the drawing before it (commit d2589f4) it was 33.9, 36.9, 36.8 and 27.7 at tt, ss_hot, ff_hot and
       ff_cold, with no figure at ss_cold.
