Design review
=============

The first architecture of the amplifier was reviewed before design by reviewers who had no part in it. They worked concrete cases
through it by hand and by reading the kit's models, and reported the faults below. A second reading of the architecture added
R1 to R3. Each row gives the failing case, its severity, the fix in the design and the run that covers it. Results
come from the run of `.ci/run` (signoff run signoff/lna.toml) on commit 9902c58 of 2026-12-24, except the comparator
bench, which ran as `signoff sim signoff/lna.toml comparator --corner ss_cold` and `--corner ff_hot`. Every result
comes from the schematic.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - DR1
     - The DC resistance of LE (Q 10) lowers the core's current but not the replica's, and an m:1 mirror against
       50 uA trims 48 units of 52 uA to 2.40 mA, so every corner misses the core current row before mismatch.
     - blocking
     - The replica has an emitter resistor RER equal to LE's resistance times n/m and its own cascode on VCAS. The
       comparator's mirror ratio is m times 52 uA to 50 uA.
     - The trim bench prints each side's current against the replica's times n/m (replica_tracking_pct): 0.19% at
       tt, 0.68% at ss_cold, 1.27% at ss_hot, 2.28% at ff_cold and 0.69% at ff_hot. The 0.5% aim holds at tt only,
       because RER (rsil) moves with the resistor corner while LE's resistance is ideal; the core_current row still
       holds at every corner (at most 1.14%).
   * - DR2
     - The diode that sets VBIAS drops no base current while the core drops IB RB, and a (VDD - VSG)/R reference
       follows the supply, so the untrimmed current moves by -30 to +40% and the search pins at code 0 or 31.
     - blocking
     - The diode's base is fed through RBD = RB n / n_d, the reference is VBE over rppd with a start-up circuit, and
       the DAC's range is set from the measured spread with two codes of margin at each end.
     - The trim bench prints final_code: 16 at tt, 15 at ss_cold, 28 at ss_hot, 7 at ff_cold and 17 at ff_hot,
       never 0 or 31. The untrimmed error reaches 20.0% at ss_hot and 17.7% at ff_cold. The reference settles
       within 2% in at most 0.31 us (ss_hot), and the bias loop has at least 57.8 degrees of phase margin
       (ff_cold).
   * - DR3
     - A search that keeps a bit while the replica is below the target leaves up to one LSB, and ten mismatch
       samples reach about 2.5 sigma, so the mismatch row is likely to fail.
     - major
     - The search rounds by the half-LSB cell (see R1 for the order of HALF), and the budget is set at 2.5 sigma.
     - The core_current_mismatch row runs ten samples in CI; the worst side error over the ten samples is 3.10%
       against 5%.
   * - DR4
     - At -22 dBm the input junction, not the output swing, compresses, and with 330 fF at the input P1dB is about
       -21.6 dBm at tt and -24.6 dBm at ff_cold.
     - major
     - CEX (cap_cmim, base to emitter) brings the input capacitance to 600 fF or more a side.
     - The function bench prints the transistors' gain at -22 dBm (gain_m22dbm_db): 19.41 dB at tt against 19.38 dB
       for small signal, and 18.90 dB against 18.92 dB at ff_cold, so the transistors are not compressed at -22 dBm.
       The model's P1dB row waits for the model.
   * - DR5
     - In sleep and with EN low, VCAS at 0.88 VDD and no bias let the input HBTs reach 1.51 to 1.57 V at 1.98 V.
     - major
     - A sub-microampere path holds VCAS at about 0.55 VDD in sleep, and the replica's collector is held at VDD
       (see R3).
     - The modes bench judges EN low from an operating point at 1.98 V, every HBT's VCE: at most 1.38 V (ss_cold).
       The gmin 1e-15 run is not recorded yet.
   * - DR6
     - Half an LSB (0.4 uA) on 60 to 100 fF, starting 0.3 to 0.5 V from the trip point, needs 43 to 120 ns, so the
       code lands 4% off at ss.
     - major
     - The logic drives CRST, which holds the comparator's node at its trip point for the first half of each period.
     - The comparator bench steps half an LSB from either previous decision at ss_cold and ff_hot: no wrong decision,
       resolved within 3.8 ns of the end of the reset phase at both corners.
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
     - The rf bench at every corner: S11 at most -12.5 dB in the band (ss_hot).
   * - R1
     - The half-LSB cell only adds current, so with HALF on during the search the final error is -0.5 to -1.5 LSB.
     - major
     - HALF is low during the five decisions and high from DONE onwards in every active mode.
     - The logic bench checks that the final current lies within half an LSB of the target for 65 targets.
   * - R2
     - Emitter wiring of 1 ohm more on a side than the scaled replica path lowers the core current by about 5%, and a
       capacitance-only extraction hides it.
     - major
     - To be drawn: emitter-path resistances from the drawn geometry are added to the extracted core, and the
       replica's path is drawn to n/m times the core's.
     - Not built yet: it stands in the list of open items (emitter_wiring).
   * - R3
     - Holding the replica's collector low in sleep forward-biases the replica cascode's base-collector junction,
       which clamps VCAS near 0.6 V and overstresses the core cascodes.
     - major
     - The comparator holds REPC at VDD in sleep.
     - The modes bench's states at 1.98 V (EN low, VDDD absent): the cascodes see at most 1.38 V (ss_cold), and VCAS
       sits at 1.13 V.
