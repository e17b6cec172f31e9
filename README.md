# Exalt

Exalt (Extracted ALpha-power Law Timing) characterises the clock-path cells of sky130_fd_sc_hd at the tt corner (1.80 V, 25 C) with ngspice 45. It writes an NLDM Liberty library and ECSM crossing-time files that OpenSTA and Yosys read, fits the alpha-power three-region inverter model of "Timing Uncertainty in Sigma-Delta Analog-to-Digital Converters" (A. Strak, 2006), chapter 6, to each cell's clock stage, and checks how well a linear supply-noise sensitivity predicts clock jitter.

## 1. Cells

The cell set is given in the following table.

| cell                        | role                  | arcs                              |
|-----------------------------|-----------------------|-----------------------------------|
| sky130_fd_sc_hd__clkinv_2   | calibration gate      | A to Y                            |
| sky130_fd_sc_hd__dfxtp_1    | flip-flop             | CLK to Q                          |
| sky130_fd_sc_hd__dfrtp_4    | flip-flop with reset  | CLK to Q, RESET_B to Q            |
| sky130_fd_sc_hd__sdfxtp_1   | scan flip-flop        | CLK to Q, latest of four side states |
| sky130_fd_sc_hd__dlxtp_1    | latch                 | GATE to Q, D to Q                 |
| sky130_fd_sc_hd__dlclkp_2   | integrated clock gate | CLK to GCLK                       |

The clock pins of the flip-flops and the clock gate, the latch's GATE and the RESET_B of dfrtp_4 also carry min_pulse_width groups. Where side states change an arc, each of delay, slew and every crossing time takes its latest value over the states. The ECSM files follow the layout of public ECSM 2.0 libraries (doc/playback.rst, section 3).

Every number in the written files comes from the project's own ngspice runs on the kit's transistor netlists and its combined device models. These are the kit's plain (schematic) netlists, without layout parasitics. The Magic-extracted view is not characterised yet, so the written timing is faster than the laid-out cells. The shipped tt Liberty file is read for its header, its index values and as the reference that signoff compares against.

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

The project is set up and run by two commands, given in the following table with the wall time of a named run.

| command      | result                                                         | wall time |
|--------------|----------------------------------------------------------------|-----------|
| `make`       | every cell from ngspice, the merged library build/lib/tt/exalt_tt.lib, the per-cell NLDM files in build/lib/cells/ and ECSM files in build/ecsm/, the study stages, `signoff run` and the report build/report/exalt_report.md, outside CI | 5,056 s on two workers at git 7cff69e (section 5.1) |
| `make test`  | unit tests, the CI sample (clkinv_2 and dfxtp_1, and the jitter stage of dlclkp_2) rebuilt from ngspice, the own accuracy gates, `signoff run`, and the pending list | 4,960 s in a clean-clone `.ci/run` at git a3a5da5 (doc/design.rst, section 11) |

Smaller targets serve while working. `make library` builds the merged library alone, `make sample` the CI sample with its study stages, and `FROM_NGSPICE="CELL ..."` names the cells rebuilt from ngspice, the others being copied from liberty/. `make liberty` copies the per-cell files of the cells just rebuilt into liberty/, and `make reports` the report into reports/. `EXALT_WORKERS` sets how many ngspice processes the pool runs at once (two when unset, one thread each), and `EXALT_STEP_LIMIT` the transient steps one stage may plan.

Make runs the stages through `tclsh exalt.tcl STAGE CELL...` in the order header, arcs, pins, constraints, pulse, write, validate and merge, then check, then fit, model, playback, jitter and paths, then `signoff run` and report. Any stage can be rerun alone that way, and a cell is named by its short or its full kit name. Each stage's rule depends on the packages and deck templates it reads, and the header on the kit files it resolved, so a change reruns the stage and the deck cache keeps the rerun cheap. CI runs `make test` through `.ci/run` with an empty HOME.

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

The committed NLDM, ECSM and status files now come from a later full build, made at git a7fe7c5 on 2026-12-22 in one clone in lanes of two to four workers, after sdfxtp_1 SCD hold was searched with D at both levels and the constraint and pulse-width stages compared quarter points and probes. In that build every table holds and none is left out: constraints 0 of 1459 held-out comparisons miss for dfxtp_1, 0 of 1932 for dfrtp_4, 0 of 3585 for sdfxtp_1 (58,525 trials in 86 steps, three rounds), 0 of 1641 for dlxtp_1 and 0 of 1222 for dlclkp_2; the pulse-width tables of all five sequential cells hold (0 of 38, 44, 36 and 36 held-out comparisons after three rounds for dfxtp_1, dfrtp_4, sdfxtp_1 and dlclkp_2, 0 of 16 after two for dlxtp_1). `exalt check` on that build reports that the accuracy gates hold for all six cells. The rest of this section, its tables and the committed report are still those of the 2026-12-21 build described next, and were not refreshed from the later build; signoff, the report and the timed paths were not run on it.

The figures below, the committed NLDM, ECSM and status files and the committed report (reports/exalt_report.md) come from one full build on two workers, made in four starts in one clone on 2026-12-21. `make all` first ran at git ced4fbd from an empty deck cache. It was stopped after 5 hours 13 minutes in step 39 of the sdfxtp_1 constraints stage, having run the library stages of clkinv_2, dfxtp_1 and dfrtp_4 (34,726.5 worker-seconds). It then ran at git f760728, whose library stages are those of ced4fbd, at git 99af371 and at git 180a29f, each time in the same clone, so every deck of an earlier start came from the cache. The start at f760728 made the report of the jitter release. Two side clones at f760728 ran the arcs, pins and constraints stages of dlxtp_1 and dlclkp_2 on two workers each, and a side clone at git aa21d49 ran the pulse stage of the five sequential cells and the dfrtp_4 arcs stage on two workers. Their cache entries were copied into the build's cache before the build reached those stages. The fit decks of the six cells, the clkinv_2 model deck and the jitter decks were not run in this build. They came from 32 cache entries copied from the working tree's own runs of the same deck text. Every other deck ran in this build, the sdfxtp_1 constraint search on two workers for the first time and the held-out pulse searches in the start at 180a29f. After that start `make liberty` copied the per-cell files into liberty/, and `signoff run signoff/exalt.toml` ended with SIGNOFF PASS (lock 3 of 3, rebuilt 12 of 12, arcs 106 of 106 with the pulse widths, faults 5 of 5). The report stage was then run on the same build folder with the report code of git 31e03b7, which adds the pulse-width row, so the report names its revision as 180a29f with changes. Its main figures are given in the following table, as a share of each bound.

| check                                   | bound               | worst  | misses |
|-----------------------------------------|---------------------|--------|--------|
| NLDM delay and slew at held-out points  | max(5 %, 2 ps)      | 0.86   | 0 of 1620 |
| ECSM crossing times at held-out points  | max(5 %, 2 ps)      | 0.76   | 0 of 8910 |
| ECSM playback into a clkinv_2           | max(5 %, 2 ps)      | 0.82   | 0 of 540 |
| constraint tables between grid points   | max(5 %, 2 ps)      | 0.996  | 0 of 1479 |
| pulse-width tables between index points | max(5 %, 2 ps)      | 0.86   | 3 of 39, in the 3 tables left out |
| timed paths of the shift register, distinct | 10 %            | 0.40   | 0 of 23 |
| jitter gate of 12 edges, six cells      | 95 % interval, 10 %, 20 % | inside | 0 of 60 |

The worst signed error of each arc in the same build is given in the following table, as a share of max(5 %, 2 ps).

| cell     | arc      | delay | slew  | crossings | playback |
|----------|----------|-------|-------|-----------|----------|
| clkinv_2 | A_Y      | -0.50 | +0.40 | -0.73     | +0.82    |
| dfxtp_1  | CLK_Q    | -0.44 | +0.09 | -0.46     | -0.20    |
| dfrtp_4  | CLK_Q    | -0.38 | -0.30 | -0.41     | -0.34    |
| dfrtp_4  | RESET_B_Q | -0.53 | +0.86 | -0.56    | -0.46    |
| sdfxtp_1 | CLK_Q    | -0.44 | +0.09 | -0.46     | -0.20    |
| dlxtp_1  | GATE_Q   | -0.44 | +0.09 | -0.46     | +0.19    |
| dlxtp_1  | D_Q      | -0.28 | +0.09 | -0.30     | +0.20    |
| dlclkp_2 | CLK_GCLK | -0.67 | -0.59 | -0.76     | -0.38    |

signoff gives a median error of 13.0 % against the kit's tt tables (25 % allowed for plain netlists). The dfrtp_4 RESET_B to Q arc is written (one round of refinement, 0 of 546 held-out comparisons miss), and the reset path of the shift register is timed through it (256.1 ps in OpenSTA, 255.9 ps in ngspice). The alpha-power fit misses its 5 % bound at VDS = Vdd / 2, on the PMOS networks just above VT and on the NAND2 pull-down of dlclkp_2. Two constraints still miss after two rounds and are left out of the written files: the dlxtp_1 setup (setup_falling), -2.52 ps against 2.00 ps at 0.75/0.75 ns, and the sdfxtp_1 SCE hold, +3.46 ps against 3.04 ps at 0.875/0.04063 ns. Because the latch has no setup arc, the max paths into the output latch's D are not timed. The worst constraint comparison of a written table is the dlclkp_2 hold with GATE falling at 0.75/0.04063 ns, -1.99 ps against 2.00 ps (optimistic), and the worst of dfxtp_1 is its hold with D falling at 0.3775/0.04063 ns, -1.76 ps against 2.00 ps. The pulse-width tables of dfxtp_1, dfrtp_4 and dlxtp_1 and the high-pulse table of dlclkp_2 are written, worst 0.86 of the bound (dfxtp_1 CLK low at 0.1325 ns). signoff's arcs check simulates every written width except the dlclkp_2 high pulse, which it notes as shown by no allowed input sequence. Three tables still miss after two rounds, all pessimistically at 0.07125 ns, and are left out: sdfxtp_1 CLK high (+6.26 ps against 5.05 ps) and low (+11.90 ps against 7.61 ps), and dlclkp_2 CLK low (+12.90 ps against 7.12 ps). Each miss stands on signoff/pending with its measured error, so no release is cut.

Every one of the 12 jitter edges passes its gate items (sample count, sigma inside the 95 % interval of the moment-matched draw, both static slopes within 10 % of the least-squares slopes, residual within 20 %). The small-signal prediction lies inside its interval on every edge, and the simplified closed form at the stage node misses every edge by a factor of 2.2 to 3.4, each miss standing on signoff/pending (doc/jitter.rst). The clock stage models of the same build are given in the following table, as signed errors against ngspice at the stage's own node. Region 3 holds the points whose output crosses half supply after the input ramp.

| model                     | points | worst                                | median |
|---------------------------|--------|--------------------------------------|--------|
| numerical, all points     | 72     | -19.2 % (dlclkp_2 rise, 16.5 ps)     | 2.2 %  |
| closed form, region 3     | 23     | -18.6 % (dlclkp_2 rise, 16.5 ps)     | 6.4 %  |
| closed form, all points   | 72     | -310.0 % (dlxtp_1 fall, 1075.4 ps)   | 30.2 % |

No fitted VT lies above 1.0 V (the largest is 0.928 V, the clkinv_2 PMOS network). The closed form is meant for region 3, and most points at the slower slews cross during the ramp (doc/model.rst, section 6).

The constraint search changed after that build, and CI rebuilds dfxtp_1 and compares it with the committed files, so the dfxtp_1 NLDM, ECSM and status files in liberty/ were rebuilt at git fa85e5c in the clone of the side-by-side run below, where the arcs, pins and pulse stages ran beside the new constraints stage and `make FROM_NGSPICE="clkinv_2 dfxtp_1" library` then wrote and validated them. Their arcs and pulse widths equal those of the full build, with the same cache digest in the file header, and only their constraint groups changed. Those tables hold 285 held-out comparisons, worst 0.839 of the bound. The report, the figures above and the other cells' files are still those of the full build, and a new full build from an empty cache has not been run.

### 5.1 Build time

`make FROM_NGSPICE="clkinv_2 dfxtp_1" library` on an empty build folder at git 7cff69e took 425.7 s on two workers (2026-12-20, on this 8-core machine while a second build ran beside it). Its pool ran 41 decks for 769.6 worker-seconds. A deck that loads only sky130.lib.spice takes 3.38 s (mean of five, ngspice's own netlist loading time), so loading the models took about 139 s, or 18 %, of the ngspice time.

The constraints stages were run alone, one cell per clone, with up to three clones beside each other on this machine. The dfxtp_1 stage ran 5,759 trials in 60 steps for 2,060 worker-seconds (1,141 s on two workers), which is the constraint share of CI. The other stages took 6,003 trials (dlxtp_1), 5,042 (dlclkp_2), 7,532 (dfrtp_4) and 18,455 (sdfxtp_1, whose last run took 2,181 s on four workers after an interrupted run had filled the cache for its first steps).

The build of section 5 ran the sdfxtp_1 constraints stage on two workers for the first time. It took 18,455 trials in 62 steps, the count of the four-worker run, for 24,358 worker-seconds (17,567.5 in the first start up to step 38, while a CI run and other builds shared the machine, and 6,790.5 in the second). The second start at git f760728 took 5,191 s, and its pool ran decks for 8,289.9 worker-seconds, most of them the rest of the sdfxtp_1 search, the playback decks and the timed-path deck.

The start at 99af371 took 895 s and ran only the dfrtp_4 playback decks and the timed-path deck, and the start at 180a29f took 1,715 s and ran the held-out pulse searches of the five sequential cells, whose decks on two workers differ from those of the one-worker runs that made the same widths beforehand.

The full `make` of the six cells at git 7cff69e took 5,056 s on two workers, while up to three other builds ran beside it on the same machine, and its pool ran 239 decks for 8,425.5 worker-seconds, so loading the models took about 808 s, or 10 %, of the ngspice time. A clean-clone `.ci/run` with an empty HOME at git 4225f1a spent 2,047 s in `make test` on this machine, while a four-worker probe ran beside it, and printed the dfxtp_1 constraint held-out worst as 0.88 of the bound over 275 items.

### 5.2 Constraint search

The old constraints stage (git ced4fbd, bisection) and the new one (git fa85e5c, the safeguarded secant search of doc/design.rst section 7) ran dfxtp_1 side by side on 2026-12-21, each in its own clone from an empty cache on two workers, started together. Their figures are given in the following table.

| figure                | bisection | safeguarded |
|-----------------------|-----------|-------------|
| trials                | 5,759     | 5,323       |
| trials a search       | 11.23     | 9.91        |
| steps                 | 60        | 66          |
| decks (model loads)   | 107       | 113         |
| worker-seconds        | 4,937.2   | 4,717.5     |

The new stage needs 95.5 % of the old stage's worker-seconds, not the 60 % sought, which stands on signoff/pending as perf:constraints:dfxtp_1. A clean-clone `.ci/run` with an empty HOME at git f6ac459, the first with the new search, spent 4,690 s in `make test` (4,691 s in all) while two constraints stages on two workers each shared the machine for most of it, and passed with SIGNOFF PASS, so CI still takes longer than its 60 minutes on this day's machine (perf:ci-time). The 238 grid points that both final grids share agree within 0.209 ps, compared on the two result files by a short script outside the project.

