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
                 QCAS (15) <------------- VCAS -------------> QCAS (15)
                   |                 (lna_cascode_bias)           |
   INP -CC-LB--+--QIN (60)                                   QIN (60)--+--LB-CC- INN
               |   |                                           |       |
               RB  LE                                          LE      RB
               |   |                                           |       |
               +---+------------- VBIAS (lna_bias) ------------+-------+
                                    |  ^ IDAC (lna_trim_dac)   |
                   replica QREP (80) + cascode (20), RER, RBR  |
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

Every figure below was printed by `signoff run signoff/lna.toml` in the run of `.ci/run` in a clean clone of commit
338649a (2026-12-25, 1,198 s on 8 cores), which ended SIGNOFF PASS, with the bench named in the table. The benches
simulate the whole circuit in the nominal mode after trim, with the drawn core extracted (capacitance only, with the
emitter, base, middle and output paths' resistance from the layout script added) and every other block as its
schematic. The model rows come from the half-circuit model, whose parameters the model bench takes from block
simulations of the drawn core at each corner. Compression is referred to the available power (the transducer gain).

| Row | Limit | tt | Worst corner | Bench |
|---|---|---|---|---|
| Gain, least from 5.15 to 5.35 GHz | at least 13 dB | 19.26 dB | 17.47 dB (ss_hot) | rf |
| Noise figure at 5.2 GHz | at most 3.5 dB | 1.69 dB | 2.36 dB (ss_hot) | rf |
| Input reflection, greatest in band | at most -10 dB | -18.9 dB | -11.2 dB (ff_cold) | rf |
| Mixed-mode K, least from 1 to 20 GHz | above 1 | 29.7 | 23.9 (ss_hot) | rf |
| Mixed-mode delta, greatest from 1 to 20 GHz | below 1 | 0.965 | 0.968 (ss_cold) | rf |
| Input P1dB, transducer gain | at least -22 dBm | -7.75 dBm | -11.32 dBm (ss_hot) | model |
| Input IIP3, tones 20 MHz apart | at least -10 dBm (stretch) | +8.40 dBm | +1.23 dBm (ff_cold) | model |
| Model gain at 5.2 GHz against the transistors | at most 0.5 dB | 0.04 dB | 0.05 dB (ff_hot) | model |
| Model input reflection at 5.2 GHz | at most -10 dB | -19.4 dB | -11.4 dB (ff_cold) | model |
| Model's compression level against a transistor transient | at most 2 dB | 1.70 dB |  | model |
| Gain at 5.2 GHz in a transient after calibration | at least 13 dB | 19.44 dB | 18.24 dB (ss_hot) | function |
| Core current error after trim, worse side | at most 5% | 0.68% | 0.98% (ss_cold) | trim |
| The same over ten mismatch samples | at most 5% | 3.92% (worst sample) |  | trim |
| Core current error before trim | reported | 3.4% | 27.2% (ff_cold) | trim |
| Calibration time from EN | at most 2 us | 0.853 us | 0.853 us (ss_cold) | trim |
| Reference start-up to 2% | at most 0.4 us | 0.060 us | 0.101 us (ss_hot) | trim |
| Phase margin of the bias loop | at least 45 deg | 71.7 deg | 57.3 deg (ff_cold) | bias_loop |
| Power, both supplies, calibration circuits on | at most 20 mW (tt) | 16.58 mW |  | trim |
| Largest HBT VCE in any mode at 1.98 V | at most 1.5 V | 1.23 V | 1.38 V (ss_cold vdd=1.98) | modes |
| Least input HBT VCE in an active mode | at least 0.4 V | 0.75 V | 0.52 V (ss_cold) | modes |
| Sleep current at 85 C | under 1 uA (stretch) |  | 1.20 uA (ff_hot) | sleep |

The sleep current at ff_hot misses its stretch limit (Design failures, Sleep current with MODE at 00 above 1 uA at
ff_hot). The model's compression check at tt holds with 0.30 dB to spare. The model's IIP3 at tt (+8.40 dBm) is 7.96 dB above the transistors' two-tone figure, +0.44 dBm (record Two-tone intercept of the transistors, commit 338649a), outside the model's 3 dB claim (Design failures, Model's IIP3 at tt on the redrawn core). signoff/pending lists these and
the records outside CI that were not made again on this core.

The trim logic's own rows (its self-checking bench, its reset test, and the OpenROAD flow with no violation and
0.161 ns of least slack) are met. `signoff run signoff/lna_core.toml` passes in the same run: zero DRC errors, an LVS
match, and the drawn core alone, biased by the project's own bias, DAC and cascode-bias netlists at code 16, gives
at least 17.87 dB (ss_hot) of gain at 5.2 GHz. The drawn core and its paths are described in Drawn core, and the records outside CI are under doc/records/.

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
Longer records that CI does not run are make targets: `compression-sweep`, `two-tone`, `trim-mismatch`, `sleep-gmin`,
`crossings`, `comparator-mismatch`, `le-resistance`, `low-mode-supply`, `model-check`, `parasitic-record` and
`noise-views`, each writing its result under doc/. The reference manual of the
IP is doc/datasheet.md; `make datasheet RUN=<run folder> RUN_NAME="<name>"` regenerates its tables and plots from a
sign-off run. `make touchstone` writes the amplifier's S-parameters at the five corners as Touchstone files under
build/touchstone, from new rf runs or, with `RUN=<run folder>`, from those of an earlier sign-off run.

To use the IP in a deck of one's own, include the block netlists and the upper levels from netlist/, give the deck
the kit's models and `.param vddd`, and run ngspice in a folder that holds the compiled trim logic under the name
`lna_trim` (`ln -s /path/to/lna/build/rtl/lna_trim lna_trim`, after `make rtl`). The netlists read no environment
variable. The datasheet's section Simulating the IP lists the files and gives an example deck, which `make test`
runs from a folder outside the project.

## Layout of the project

| Folder | Contents |
|---|---|
| netlist/ | One hand-written subcircuit a block, and the upper levels lna_analog and lna; a deck of one's own includes them as the datasheet's section Simulating the IP shows |
| rtl/ | The trim logic (SystemVerilog) |
| benches/ | ngspice decks and command benches of the sign-off configuration |
| model/ | The half-circuit model of gain, match, noise, compression, IIP3 and each mode's bias, with tests in tests/ |
| measure/ | Measurement code (noise figure, mixed-mode stability, figure reading), with tests in tests/ |
| sizing/ | Scripts that extract the sizing tables from the PDK models, and their generated tables |
| flow/ | The OpenROAD flow configuration of the trim logic |
| signoff/ | The sign-off configuration, the locked limits and the list of open items |
| layout/ | The layout script of the core, its passives, the dummies' netlist fix and the project's rule check |
| sweeps/, crossings/ | Configurations and decks of the records outside the sign-off |
| doc/ | Design review, design failures, the drawn core and the records |
