# Exalt

Exalt (Extracted ALpha-power Law Timing) characterises the clock-path cells of sky130_fd_sc_hd at the tt corner (1.80 V, 25 C) with ngspice 45. It writes an NLDM Liberty library and ECSM crossing-time files that OpenSTA and Yosys read, fits the alpha-power three-region inverter model of "Timing Uncertainty in Sigma-Delta Analog-to-Digital Converters" (A. Strak, 2006), chapter 6, to each cell's clock stage, and checks how well a linear supply-noise sensitivity predicts clock jitter.

## 1. Cells

The cell set is given in the following table.

| cell                        | role                  | arcs                              |
|-----------------------------|-----------------------|-----------------------------------|
| sky130_fd_sc_hd__clkinv_2   | calibration gate      | A to Y                            |
| sky130_fd_sc_hd__dfxtp_1    | flip-flop             | CLK to Q                          |
| sky130_fd_sc_hd__dfrtp_4    | flip-flop with reset  | CLK to Q, RESET_B to Q            |
| sky130_fd_sc_hd__sdfxtp_1   | scan flip-flop        | CLK to Q, slowest of four side states |
| sky130_fd_sc_hd__dlxtp_1    | latch                 | GATE to Q, D to Q                 |
| sky130_fd_sc_hd__dlclkp_2   | integrated clock gate | CLK to GCLK                       |

Every number in the written files comes from the project's own ngspice runs on the kit's transistor netlists and its combined device models. The shipped tt Liberty file is read for its header, its index values and as the reference that signoff compares against.

## 2. Tools

The project needs the tools below on the path. They come with the machine image.

| tool     | use                                                        |
|----------|------------------------------------------------------------|
| tclsh 8.6 with tcllib | every stage (sha256, tcltest)                 |
| ngspice 45 | every simulation, in batch mode                          |
| OpenSTA (`sta`) | reads every written Liberty, SDF and the timed paths |
| Yosys    | maps the shift register onto the written library           |
| signoff  | the project's sign-off command, configured in signoff/exalt.toml |
| make, patch, git | flow and fault copies                              |

`PDK_ROOT` must point at the folder holding sky130A.

Only a last line of `SIGNOFF PASS` from `signoff run signoff/exalt.toml` means that the library is signed off. `SIGNOFF OPEN` means that everything that failed stands on signoff/pending, which lists every unmet figure of the project. No release is cut while that list holds a row.

## 3. Use

The project is set up and run by two commands.

| command      | result                                                         |
|--------------|----------------------------------------------------------------|
| `make`       | every cell from ngspice, the merged library, the study stages, `signoff run` and the report, outside CI |
| `make test`  | unit tests, the CI sample (clkinv_2 and dfxtp_1) rebuilt from ngspice, the own accuracy gates, `signoff run`, and the pending list |

Make runs the stages in order through `tclsh exalt.tcl STAGE CELL...`, and any stage can be rerun alone that way. CI runs `make test` through `.ci/run` with an empty HOME.

## 4. Layout

The repository is laid out by stage.

| path        | contents                                                      |
|-------------|---------------------------------------------------------------|
| exalt.tcl   | command-line entry                                            |
| lib/        | Tcl packages, one per stage plus pool, deck, table, liberty   |
| decks/      | SPICE deck templates                                          |
| cells/      | one description per cell                                      |
| liberty/    | committed per-cell Liberty files, generated                   |
| signoff/    | exalt.toml, the locked limits and the pending list            |
| doc/        | datasheet-style documents and the design review               |
| tests/      | tcltest files, own cases, fixtures and fault patches          |
| build/      | every generated file, never committed                         |

## 5. Results

The committed report (reports/exalt_report.md) was made at git 29a6547 from the full build of the six cells. `signoff run signoff/exalt.toml` ended with SIGNOFF PASS on that build's library at git d815e09, and again in a clean-clone CI run at git f2d137a. The report's main figures are given in the following table, as a share of each bound.

| check                                   | bound               | worst  | misses |
|-----------------------------------------|---------------------|--------|--------|
| NLDM delay and slew at held-out points  | max(5 %, 2 ps)      | 0.67   | 0 of 1536 |
| ECSM crossing times at held-out points  | max(5 %, 2 ps)      | 0.76   | 0 of 8448 |
| ECSM playback into a clkinv_2           | max(5 %, 2 ps)      | 0.82   | 0 of 504 |
| timed paths of the shift register       | 10 %                | 0.40   | 0 of 44 |
| jitter sigma and residual, six cells    | 95 % interval, 20 % | inside | 0 of 24 |

signoff gives a median error of 12.5 % against the kit's tt tables (25 % allowed for plain netlists). The alpha-power fit misses its 5 % bound at VDS = Vdd / 2 and on part of the pfet_01v8_hvt curve, and the dfrtp_4 RESET_B to Q arc is left out of the written files. Both stand on signoff/pending with their measured errors, so no release is cut.
