# 5.2 GHz differential LNA with start-up bias trim (IHP SG13G2)

This IP is the low-noise amplifier of a 5.2 GHz WLAN receiver on IHP SG13G2. It is an inductively degenerated
differential cascode of npn13G2 units that drives the next mixer's input directly. Its bias comes from a VBE-referenced
PMOS source set by rppd, and at every enable a successive-approximation loop trims that source until a scaled replica
of the input stage carries the current that the bench's reference asks for. The analog blocks run from VDD (1.8 V,
1.62 to 1.98 V), and the trim logic and its level shifters from VDDD (1.2 V, 1.08 to 1.32 V).

## Block diagram

```
                  VDD                                            VDD
                   |                                              |
              LT || CT || RT                                 LT || CT || RT
                   |                                              |
   OUTP -----------+                                              +----------- OUTN
                 QCAS (12) <------------- VCAS -------------> QCAS (12)
                   |                 (lna_cascode_bias)           |
   INP -CC-LB--+--QIN (48)                                   QIN (48)--+--LB-CC- INN
               |   |  CEX                                 CEX  |       |
               RB  LE                                          LE      RB
               |   |                                           |       |
               +---+------------- VBIAS (lna_bias) ------------+-------+
                                    |  ^ IDAC (lna_trim_dac)   |
                   replica QREP (64) + cascode (16), RER, RBR  |
                                    | REPC                     |
                  IREF ----> lna_comparator ---- CMP ----> lna_trim (SystemVerilog)
                                    ^ CRST                      | TRIM[4:0], HALF, SEL[1:0]
                                    +-------- lna_level_up <----+ (VDDD to VDD)
```

## Pins

| Pin | Direction | Level | Function |
|---|---|---|---|
| VDD, GND | supply | 1.8 V | Analog supply and ground |
| VDDD | supply | 1.2 V | Trim logic and level shifters |
| INP, INN | input | RF | Differential input, matched to 100 ohm, AC-coupled on chip |
| OUTP, OUTN | output | RF | Tank nodes at VDD, into the mixer (150 fF in parallel with 2 kohm a side, AC-coupled) |
| IREF | input | analog | Reference current of 50 uA into the pin |
| EN | input | VDDD | High: power up and calibrate. Low: power down and clear the code. Raise it only with both supplies in range |
| CLK | input | VDDD | 10 MHz calibration clock, running while EN is high |
| MODE[1:0] | input | VDDD | 00 sleep, 01 low (1.5 mA a side), 10 nominal (2.5 mA a side), 11 high (3.5 mA a side) |
| DONE | output | VDDD | Calibration finished; the code is held until EN falls |

## Results

Every figure below comes from the schematic (transistor-level netlists with estimated wire loads), in the nominal mode
after trim. Each was printed by `signoff run signoff/lna.toml` in the run of `.ci/run` on commit 9902c58 (2026-12-24,
1,073 s on 8 cores), which ended SIGNOFF OPEN, with the bench named in the table. The core is not drawn yet, so no
figure comes from an extracted layout, and the model rows have no figure yet.

| Row | Limit | tt | Worst corner | Bench |
|---|---|---|---|---|
| Gain, least from 5.15 to 5.35 GHz | at least 13 dB | 19.23 dB | 18.05 dB (ss_hot) | rf |
| Noise figure at 5.2 GHz | at most 3.5 dB | 1.76 dB | 2.59 dB (ss_hot) | rf |
| Input reflection, greatest in band | at most -10 dB | -17.8 dB | -12.5 dB (ss_hot) | rf |
| Mixed-mode K, least from 1 to 20 GHz | above 1 | 122 | 85.7 (ss_cold) | rf |
| Mixed-mode delta, greatest from 1 to 20 GHz | below 1 | 0.867 | 0.869 (ff_cold) | rf |
| Gain at 5.2 GHz in a transient after calibration | at least 13 dB | 19.38 dB | 18.42 dB (ff_hot) | function |
| Gain at -22 dBm in the same transient | reported | 19.41 dB | | function |
| Core current error after trim, worse side | at most 5% | 0.21% | 1.44% (ff_hot) | trim |
| The same over ten mismatch samples | at most 5% | 3.10% (worst sample) | | trim |
| Core current error before trim | reported | 1.0% | 20.0% (ss_hot) | trim |
| Calibration time from EN | at most 2 us | 0.853 us | 0.853 us | trim |
| Reference start-up to 2% | at most 0.4 us | 0.23 us | 0.31 us (ss_hot) | trim |
| Phase margin of the bias loop | at least 45 deg | 72.2 deg | 57.8 deg (ff_cold) | bias_loop |
| Power, both supplies, calibration circuits on | at most 20 mW (tt) | 16.3 mW | | trim |
| Largest HBT VCE in any mode at 1.98 V | at most 1.5 V | 1.23 V | 1.38 V (ss_cold) | modes |
| Least input HBT VCE in an active mode | at least 0.4 V | 0.75 V | 0.52 V (ss_cold) | modes |
| Sleep current at 85 C | under 1 uA (stretch) | | 0.43 uA (ff_hot) | sleep |

The rf bench has no figure at ff_hot, where no DC operating point of the active circuit converges (the HBTs' thermal
limiter receives NaN during the iterations), and the worst corner above is the worst of the other four. The gain at
5.2 GHz at ff_hot from the transient after calibration is 18.42 dB (function bench). The trim logic's own rows (its self-checking bench, its reset test, and the OpenROAD flow with no violation and
0.17 ns of least slack) are met.

## Getting started

The project needs ngspice 45 with its XSPICE code models, Icarus Verilog, Magic and netgen, the IHP SG13G2 PDK in
`$PDK_ROOT`, OpenROAD-flow-scripts in `$FLOW_HOME` and Python 3 with its venv module. `make` puts the packages of
requirements.txt into a virtual environment under build/, builds the trim logic for the co-simulation, draws the core
and extracts it. It also needs `signoff`, the
sign-off command of the team, which runs the benches at every corner and holds each figure to its limit. Only a last
line of `SIGNOFF PASS` from `signoff run` is signed off. `SIGNOFF OPEN` means that every failing item stands in
signoff/pending.

On a fresh machine, the main job (enable, calibrate on transistors, then amplify a 5.2 GHz tone, at the typical
corner) is:

```
make && signoff sim signoff/lna.toml function --corner tt
```

and the tests are:

```
make test
```

The whole sign-off is `signoff run signoff/lna.toml` (every row of the specification, with the drawn core extracted)
and `signoff run signoff/lna_core.toml` (DRC, LVS and extraction of the drawn core, with one row on the core alone),
which `.ci/run` runs after building, testing and the project's own check of two layout rules (`make layout-check`).
Longer records that CI does not run are make targets: `compression-sweep`, `trim-mismatch`, `sleep-gmin`,
`crossings` and `comparator-mismatch`, each writing its result under doc/.

## Layout of the project

| Folder | Contents |
|---|---|
| netlist/ | One hand-written subcircuit a block, and the upper levels lna_analog and lna |
| rtl/ | The trim logic (SystemVerilog) |
| benches/ | ngspice decks and command benches of the sign-off configuration |
| measure/ | Measurement code (noise figure, mixed-mode stability, figure reading), with tests in tests/ |
| sizing/ | Scripts that extract the sizing tables from the PDK models, and their generated tables |
| flow/ | The OpenROAD flow configuration of the trim logic |
| signoff/ | The sign-off configuration, the locked limits and the list of open items |
| layout/ | The layout script of the core, its passives, the dummies' netlist fix and the project's rule check |
| sweeps/, crossings/ | Configurations and decks of the records outside the sign-off |
| doc/ | Design review, design failures, the drawn core and the records |
