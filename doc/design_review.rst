=============
Design Review
=============

1. Scope
========

Before any design work the plan was given to reviewers who had no part in it, with only the requirements and the plan, and findings 1 to 11 are theirs. Each finding is a concrete failing case worked through the plan. Findings 12 to 22 are changes to the architecture made during the build, each caused by a failing case that a run showed. The changed design was then given to a reviewer with no part in it, with only the requirements, the plan, the design as built and findings 12 to 22, and findings 23 to 29 are that reviewer's. Findings 30 and 31 came from the full build and signoff. Finding 32 came from direct searches between the constraint grid points, finding 33 from a second reading of the plan, which the build had already answered, and finding 34 from the first runs of the constraint held-out check. The change of findings 32 and 34 was then given to a reviewer with no part in it, with only the requirements, the plan's constraint section, the design as built and the constraint code, and findings 35 to 42 are that reviewer's. Findings 43 to 46 are findings 13, 14, 15 and 25 of the plan's second review round, which probed the first full build of the clock stage models with decks and calculations outside the project. Their change was then given to a reviewer with no part in it, with only the requirements, the plan's sections 10, 11 and 14, the dissertation's chapter 6 and the code change, and findings 47 to 52 are that reviewer's. Findings 53 to 55 are findings 16, 17 and 23 of the plan's second review round, on the jitter check. Their change was given to a reviewer with no part in it, with only the requirements, the plan's sections 12, 15 and 16, the plan's review and the code change, and findings 56 to 64 are that reviewer's. Finding 65 came from the comparison of the stage node with the model stage in jitter.test 8.3, and finding 66 from a second reading of the pending rows against the check stage. Findings 67 to 72 are findings 18 to 21 of the plan's second review round, on the library as its users meet it, split where one finding had several parts. Finding 73 came from the step check added with the reset path, and finding 74 from the first held-out runs of the pulse widths. Findings 75 to 82 are findings 27 to 34 of the plan's third review round, on the constraint search and the remaining SG13G2 cells, and finding 83 came from running the plan's safeguard on the made-up quantities of the new search's tests. The new search was then given to a reviewer with no part in it, with only the plan's section 8, findings 30 to 32 of its third round, the search requirements and the code change, and findings 84 to 90 are that reviewer's. Findings 76 and 77 were then built, with the command line's cell names, and the change was given to a second reviewer with no part in it, with only the requirements of those findings and the code change, and findings 91 to 99 are that reviewer's. Finding 100 came from a search of the scan flip-flop's SCD hold with D at the level that the clock does not capture, and finding 101 from searches between the compared midpoints of the pulse-width and recovery tables. The change of finding 101 was given to a reviewer with no part in it, with only the requirement and the code change, and its findings were mended in the same change. No requirement or bound was eased by any fix.

2. Findings
===========

The table lists each failing case, its severity, the fix or the reason for none, and the test or run that covers it. A row whose part is not built yet names its pending row instead.

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 30 22

   * - no.
     - failing case
     - severity
     - fix
     - covered by
   * - 1
     - The read-back check used in-memory results, so a written ECSM file was never compared, and playback into a D or CLK pin gave no output edge for one direction, so a rise and fall swap passed.
     - high
     - The validate stage parses the written ECSM and Liberty files. Every set is checked for order and direction, and playback always drives a clkinv_2.
     - validate.test 4.1 to 4.3 on a written case; the ecsm_rise_fall_swapped fault
   * - 2
     - The closed form was applied to one inverter of the flip-flop, to a gate off the GCLK path, and to one finger of each clkinv_2 network.
     - high
     - The fit takes every finger of the stage named in each cell description, and the dlclkp_2 stage is the NAND2 on the GCLK path.
     - fit.test 2.1 (every finger of the clkinv_2 networks); the fit stage for both CI cells
   * - 3
     - One constraint pass rule had no edge to measure for hold and removal, and a failing trial's missing delay stopped the stage.
     - high
     - Pass rules per search type, an outcome recorded in every trial, and the delay declared as a measurement that may be absent.
     - constraint.test pass-rule cases; dfxtp_1 constraints in CI
   * - 4
     - 200 clock edges gave only 100 samples per output edge of a flip-flop.
     - medium
     - 400 clock cycles for flip-flops and the latch.
     - jitter.test 5.5 (199 samples fail); the jitter stage for both CI cells
   * - 5
     - Yosys writes only signal pins, so the kit subcircuits could not be called from its netlist.
     - high
     - The path deck is written in Tcl with the node order of the kit's .subckt lines.
     - paths.test 2.1 and 2.2; the paths stage in CI
   * - 6
     - A 5 ns window cannot hold a flip-flop's second edge at 1.5 ns slew and maximum load.
     - high
     - Windows sized per point from a coarse corner run, with at most two doubled reruns.
     - dfxtp_1 grid in CI, including the slowest corner point
   * - 7
     - A cell left out for a listed miss broke the shift-register mapping and so turned CI red.
     - high
     - The register is built from the cells the merged library holds.
     - paths.test 1.2, 1.3, 2.3 and 6.2
   * - 8
     - Constraint trials with a 0.01 ns edge cost 2.7 s, and the plain bracket took 26 minutes of CI.
     - high
     - A ±0.5 ns bracket widened once, windows that shrink with it, and constraints in CI for dfxtp_1 only.
     - CI wall time printed by .ci/run
   * - 9
     - Refinement and playback were in no budget line.
     - high
     - At most two rounds, a fixed 36 playback points per arc, and a step limit per stage that the pool checks before it runs.
     - pool.test 2.3 to 2.5b
   * - 10
     - Decks split over two workers fell below the least count per deck.
     - medium
     - Each template states its least count and the split never goes below it.
     - deck.test 4.1 to 4.3
   * - 11
     - The full-build count missed three constrained pins and a scan state.
     - medium
     - Budgets restated for the full build, which runs outside CI.
     - run counts printed by the pool
   * - 12
     - clkinv_2 with at most 12 points per axis still missed 7 of 3146 held-out comparisons after two rounds (falling output, 80 to 95 % crossings, slew 0.86 to 1.29 ns, loads 7 to 65 fF), so the calibration gate would have been left out.
     - high
     - At most 16 points per axis, and failing intervals are split worst first. clkinv_2 then ends on 13 slews by 15 loads with no miss in 4368 comparisons.
     - `tclsh exalt.tcl arcs clkinv_2` in CI
   * - 13
     - A flip-flop primed by a clock edge at 0.1 ns still had Q at 0.18 V when the measured edge began 1.25 ns later at 162 fF, so the 5 % crossing of the rising edge was missing at every window.
     - high
     - A side edge that moves the output is marked settle and waits one window.
     - deck.test 3.3; dfxtp_1 grid at 0.01 ns and 162 fF in CI
   * - 14
     - A transient whose stop time was a whole number of maximum steps (2.39 ns at 1 ps, one point of the dfrtp_4 reset grid) aborted with "Timestep too small" at its last step.
     - medium
     - The stop time is padded by 20 steps and set half a step off the step grid, in every deck that builds its own transient.
     - deck.test 3.3b; dfrtp_4 reset grid in the full build
   * - 15
     - Two stages running at once wrote their decks into the same worker folder.
     - medium
     - Run folders are made per process and removed after a clean run.
     - pool.test 2.1 and 2.5
   * - 16
     - Tcl reads "nan" as a number, so a nan measurement would have passed the parser.
     - medium
     - Measurements must be finite numbers.
     - pool.test 1.6
   * - 17
     - Charge taken over the input ramp alone gave 1.245 fF for the dfxtp_1 CLK pin, against 1.33 fF from signoff's own charge over swing.
     - low
     - The charge is integrated over the ramp and a 0.5 ns settle time, which gives 1.331 fF.
     - signoff arcs capacitance items; pins.test 1.1 and 5.1 (a second simulation at a 0.5 ns ramp)
   * - 18
     - The fit bound of 5 % at held-out bias points cannot be met by the law of eq. (6.9), which has no drain-voltage term in saturation. At VDS = Vdd / 2 the kit's devices carry 11 % (n) to 18 % (p) less current than at Vdd, and near threshold up to 39 % less, so every cell misses there. The pfet_01v8_hvt curve at VDS = Vdd also bent away from a power law by up to 7.3 % under the moving fit range. The fixed range of finding 43 holds every inverter network within 1.33 % at VDS = Vdd.
     - high
     - None within the dissertation's law, which the specification asks for. The bound stays at 5 %, the check runs in CI, and each missed group stands on the pending list by name with its worst error. Only a miss outside those groups stops the fit stage, so the n network at VDS = Vdd still guards the fit, and the alpha_exchanged fault fails there.
     - fit.test 7.1 (a listed miss) and 7.2; the alpha_exchanged fault
   * - 19
     - ECSM playback into a real clkinv_2 looked the set up at the added capacitance plus the receiver's full-swing capacitance. The receiver's Miller charge arrives mostly after it switches, so the driver's falling output reached 50 % up to 18 ps earlier in the direct run, and clkinv_2 missed 5 of 72 arrivals (worst 12.4 ps against 7.5 ps).
     - high
     - The pins stage measures the receiver capacitance before (C1) and after (C2) the delay threshold over the kit's slews, and the ECSM file carries them as ecsm_capacitance groups. Playback takes the set at the added capacitance plus C1 up to the threshold and at the added capacitance plus C2 past it, joined at the threshold. clkinv_2 then passes all 72 arrivals, worst 0.82 of the bound.
     - pins.test 2.1 to 4.3, playback.test 9.1 to 10.3; `tclsh exalt.tcl playback clkinv_2` in CI
   * - 20
     - The reset arc of dfrtp_4 sizes its windows from the reset edge, but its set edge goes through CLK, which at 551 fF is slower, so Q stood at 1.58 V when the reset edge began.
     - medium
     - An arc may state how many windows its settle steps wait, and the reset arc waits three.
     - dfrtp_4 grid in the full build
   * - 21
     - Sensitivities from central differences of ±0.01 Vdd give the slope at zero shift, but the rail noise spans ±0.1 Vdd. For the dfxtp_1 rising edge the prediction fell 0.4 % below the 95 % interval (19.764 ps against 19.843 to 24.163 ps), because the delay bends over the noise range.
     - high
     - The central difference uses a step of √3 times the rail noise sigma (0.103 V at 1.8 V). For Gaussian noise this gives the mean slope over the noise, which is the slope of the best linear predictor, up to fifth-order terms. The bound and the sample set are unchanged. dfxtp_1 then gives 20.223 ps inside 19.842 to 24.162 ps, and clkinv_2 still passes.
     - jitter.test 4.5 and 8.1 to 8.3; the jitter stage for both CI cells. The ±0.01 Vdd result on the plain draw stays as the listed miss jitter.test 9.1, the small-signal prediction is judged on every run beside the gate, and jitter.test 8.7 compares its slopes with the first release's own deck.
   * - 22
     - With a 1 ps maximum step and corner times on a round grid, ngspice 45 aborted at the stop time of 2 of 24 trial decks near 12.1 ns with "Timestep too small", and a 1 µs noise deck aborted at 281 ns with corner times written to six digits.
     - high
     - The maximum step is 0.99937 times the round value, times are written to nine digits, and every stop time lies half a step off the step grid. None of 40 trial stop times aborted.
     - deck.test 3.2 and 3.3b; every CI deck
   * - 23
     - With the fit's missed groups on the pending list, the p network had no guard left: a patch that doubled Ksp would raise the p error at VDS = Vdd to about 100 %, inside a listed group, and the stage would carry on.
     - high
     - The missed p points at VDS = Vdd were listed one by one (clkinv_2) or by their exact VGS range (1.225 to 1.575 V), so every other p point at VDS = Vdd still stopped the stage. Under the fixed range of finding 43 no p point at VDS = Vdd misses and no such row remains, and the NAND2 n points of dlclkp_2 at VDS = Vdd are listed the same way. No bound was widened.
     - fit.test 8.1 to 8.3
   * - 24
     - A single-rail central difference at dG = 0 misses the cross terms of two independent rails (for t = b1 u + b3 u^3 with u = dV - dG it captures half the curvature correction), and the step of finding 21 matched the cubic term of an untruncated Gaussian, 8.5 % off for noise truncated at 3 sigma. The dfxtp_1 margin was 1.9 %, the size of these biases.
     - medium
     - The slopes are the best linear predictor over both rails, from nine static runs on a 3 by 3 grid whose nodes (0, ±0.0996 V) and weights (0.647, 0.177) match the truncated law's second and fourth moments. dfxtp_1 rise then predicts 20.543 ps inside 19.841 to 24.161 ps (3.5 % margin) with a 16.2 % residual.
     - jitter.test 4.5 to 4.7 and 8.1 to 8.3
   * - 25
     - The design restated no CI budget after the refinement limit, settle steps and receiver runs were added, and the reviewer's estimate reached 51 to 56 minutes before installs.
     - medium
     - The budget is taken from a full CI run on a clean clone and stated in the design.
     - the CI run recorded in the Exalt Design, section 11
   * - 26
     - Forty trial stop times without an abort do not show the abort rate is gone: at the old rate of about 0.5 % per transient, no abort in 40 has probability 0.83.
     - medium
     - The evidence is the rebuild of all six cells after the fix, every transient of it, with the failed deck kept by the pool whenever a run fails. The design states the step rule as 0.99937 times min(swing / 50, 1 ps).
     - the full rebuild of the six cells; pool.test
   * - 27
     - The ECSM files, now with ecsm_capacitance groups, and the per-cell files were never read by OpenSTA in CI, because signoff reads only the merged library.
     - medium
     - The check stage has OpenSTA and Yosys read every per-cell and ECSM file and fails on any warning or error.
     - check.test 2.1 to 2.4; the check stage in CI
   * - 28
     - Fixed playback points on the kit's midpoints would fall on grid values added by refinement.
     - low
     - None needed. The playback points come from the final grid that the ECSM file holds.
     - playback.test 4.1 to 4.6
   * - 29
     - The design as built left out the clock-gating attributes, the constraint stage, the CI sample, the faults, the closed-form jitter comparison, the low-pass sweep and the echo tolerance.
     - low
     - Each is now stated in the Exalt Design.
     - Exalt Design, sections 4, 7, 8, 10 and 11
   * - 30
     - The dfrtp_4 reset arc still missed 4 of 1170 held-out comparisons after two rounds (fall slew at 0.33 to 0.51 ns input slew and 1 to 4 fF, worst -4.46 ps against 2.07 ps). There the fall slew does not change smoothly with input slew and load (41.5 ps at 0.51 ns and 1.05 fF, 45.5 ps at 0.51 ns and 2.50 fF, 35.7 ps at 0.42 ns and 2.50 fF). Leaving the whole cell out would also drop its clock arc, which passes.
     - medium
     - An arc that misses after refinement is left out of both written files, and its miss must stand on the pending list under the cell and arc. The rest of the cell is written and checked.
     - check.test 1.12 and 1.13; the dfrtp_4 full build
   * - 31
     - signoff found the dfxtp_1 hold tables too optimistic: at -274.4 ps (CLK 10 ps, D 500 ps) the cell failed to capture from CLK=0 D=1 Q=0, and still failed at -260.7 ps, and the rise table likewise at -108.9 ps. The plan's hold rule kept Q on the old value and waited for Q to leave its rail by 10 %, which happens only when the master has flipped, well after the capture is slowed.
     - high
     - Hold cases of the flip-flops first store the opposite level, so the old value makes an output edge, and the hold is where that edge is pushed out by 10 %, the same rule as setup and the kit's violation_delay_degrade_pct. Latch holds and removal keep the still rule, because no edge follows there.
     - signoff's arcs hold items; constraint.test

   * - 32
     - Constraint tables are right at their grid points (within 0.9 ps) but nothing checked them between points (finding 12 of the plan's review). Direct searches with the cells' own rules at interval midpoints off the grid in both axes miss max(5 %, 2 ps) at 12 of 13 probe points of dfxtp_1 and dlclkp_2, worst 3.2 times the bound, and the dlclkp_2 hold with GATE falling is optimistic at 0.255/0.255 ns, where GCLK still pulses but 30 % late and 5 ps earlier not at all.
     - high
     - Every interval midpoint of every constraint table is searched and compared with the written table, and a failing interval gains its midpoint on the failing axis, at most two rounds (Exalt Design, section 7). A constraint that still misses is left out and listed.
     - the check stage on build/check/CELL.constraints.csv, in CI on dfxtp_1; constraint.test held-1.x, held-2.x, second-1.2 and probe-1.2; probe-1.1 keeps the kit-grid result as a listed miss
   * - 33
     - A hold search of the clock gate with GATE falling that judged GCLK by staying low would converge on the latest fall that suppresses the pulse, so falls just after it give runt or late clocks. A flip-flop hold judged while Q stays still cannot see CLK-to-Q pushout.
     - high
     - None needed in the build. The clock gate's hold with GATE falling starts enabled and uses the edge rule (the whole GCLK pulse within 110 % of the relaxed delay), and flip-flop holds first store the opposite level (finding 31).
     - signoff's arcs hold items of dlclkp_2 and dfxtp_1; constraint.test second-1.1
   * - 34
     - Started on the kit's 3 by 3 grid, two rounds did not reach the bend of the tables. At git 2cc4ef5 dfxtp_1 still missed 11 of 156 held-out points and dlclkp_2 2 of 110, each with one slew at 0.07125 ns, so both flip-flop D constraints and both GATE constraints would have been left out. A third round left 2 of 210 dfxtp_1 points about 2.1 ps off. The two dfxtp_1 rounds cost about 3,150 worker-seconds at the delay decks' step (at most 1 ps, and a fiftieth of a 0.01 ns ramp's swing).
     - high
     - The start grid halves the kit's first interval of each axis and halves its first half again (0.01, 0.1325, 0.255, 0.5 and 1.5 ns on sky130), and constraint trials take a 2 ps largest step, which costs about a third of the time per trial and moves trial delays by less than 0.1 ps. The held-out bound, the two-round limit and the 0.25 ps resolution are unchanged.
     - constraint.test held-2.8, held-2.9 and step-1.1; the constraints stage of all five cells (Exalt Design, section 7)

   * - 35
     - A searched point that one refinement puts on a grid line was never compared again, though the table still interpolates there along the other axis. In the first run of the 5 by 5 start the dlclkp_2 setup with GATE rising at 0.07125/1.0 ns was written 9.44 ps off its searched value against a 9.32 ps bound, with no item for it.
     - high
     - Every searched point off the final grid in at least one axis (held out or beside a failing point, in any round) is compared in each round and again by the validate stage. A failing point on a grid line gains its midpoint on the other axis without edge searches.
     - constraint.test held-2.10 to held-2.13; the constraints stage of all five cells
   * - 36
     - Midpoint checks cannot see a kink near a grid point. A made-up table that is a V along the related slew, its kink 0.055 ns past the 0.5 ns grid point at 34 ps per ns, is within 1.87 ps at every midpoint and 3.53 ps off at the kink. The dfxtp_1 setup values along the clock slew bend this way.
     - medium
     - None in this build. The bound is checked at every interval midpoint and at every earlier searched point. A probe of the dfxtp_1 tables at both quarter points of every interval (828 points) found one miss, the setup with D rising at 0.0253/0.01 ns, +2.11 ps against 2.00 ps (pessimistic), and the rest within 0.70 of the bound. With the tables of the new search the same point misses by 2.06 ps (constraint.test probe-1.3 in the clean-clone CI run at git f6ac459).
     - constraint.test held-5.1 and probe-1.3, listed misses
   * - 37
     - The start rule suits the sky130 index, whose bend lies inside the first interval. On a made-up 4-point index of 0.01, 0.03, 1.0 and 1.5 ns it halves the narrow first interval, and a bend near 0.14 ns still misses after two rounds.
     - medium
     - The rule is stated as a sky130 finding. The SG13G2 cells of the next release must measure where their tables bend before the rule is used there.
     - constraint.test held-2.8; next:sg13g2 rows on the pending list
   * - 38
     - The start rule accepted a falling or repeating kit index and halved the wrong interval.
     - low
     - A kit index that does not rise strictly fails by name.
     - constraint.test held-2.9
   * - 39
     - One failed held-out or edge search stops the whole constraints stage of its cell, where leaving out one constraint would keep the rest.
     - low
     - None needed. The stage fails by name with the search and its reason, as for a failed grid search, so no table is written from a cell with a failed search.
     - constraint.test held-2.14
   * - 40
     - Each compared value is the passing end of its 0.25 ps bracket, so a compared error carries up to 0.25 ps, about 12 % of the 2 ps floor.
     - low
     - None. The bound applies to values found at the 0.25 ps resolution that the gate sets for searches, and the error column of build/check/CELL.constraints.csv shows how near each item stands.
     - the constraints stage of all five cells
   * - 41
     - A constraint listed as left out was not checked to be absent from the written file.
     - low
     - The validate stage fails when a left-out constraint still has a timing group in the written file.
     - constraint.test held-4.5
   * - 42
     - A coarser step could clip the largest departure that the still rule judges.
     - low
     - The 2 ps step is compared with the delay decks' step on a dlxtp_1 hold boundary as well as on delays.
     - constraint.test step-1.2
   * - 43
     - The alpha and VT fit searched a VGS range that moved with VT. On the NAND2 pull-down of dlclkp_2, whose upper device flattens the current, it ratcheted up to VT = 1.339 V and alpha = 0.167 from 8 points, and the numerical model then missed ngspice by +225.8 % for dlclkp_2 fall at 1.075 ns.
     - high
     - The range is set once per network, from the tangent threshold at the largest transconductance plus 0.1 V up to Vdd. The NAND2 gives VT = 0.869 V and alpha = 0.802, no fitted VT lies above 1.0 V, and the worst numerical error of the six cells is -19.2 % (dlclkp_2 rise at 16.5 ps). A margin of 0 was also run on all six cells and gave -23.3 %, so 0.1 V was chosen on the same model points that the report gives.
     - fit.test 3.8 to 3.10 (the NAND2 sweep in tests/cases, against a tangent by hand and a separate least-squares search), 3.3, 3.4 and 5.8; the fit and model stages of the full build
   * - 44
     - 45 of the 72 model points crossed half supply in region 2, where eq. (6.51) does not hold, and gave negative closed-form delays (dlxtp_1 fall at 1.075 ns, -111.8 ps against 46.2 ps). The report mixed them with the region 3 points and printed the worst (341.9 %) without its sign.
     - medium
     - Each model point records the region in which the ngspice output crosses half supply, with the closed form's own region beside it. The report gives each model over all points and over the region 3 points, with the signed worst named by cell, edge and slew. The text of the model document now puts the region 2 error down to eq. (6.32), which holds the input at its region 2 midpoint.
     - model.test 9.1 and 9.2 (each region boundary just before and just past); report.test 3.1 to 3.6 (a two-region case in both orders, missing and garbled input)
   * - 45
     - The term table printed k2 tau of eq. (6.40) as a share of term (1), though it was k2 tau at the worst rail corner and 0 at nominal rails in every cell, because V2 of eq. (6.58) is negative. The term that eq. (6.26) drops from eqs. (6.24) and (6.25) was missing.
     - medium
     - Each row states its quantity and unit and gives its nominal value beside its value at a named rail corner. V2 and the dropped region 1 term (a ratio to the term kept, at the end of region 1) are added, each with the dissertation's figure beside it.
     - model.test 6.1, 6.4 and 6.5 (hand calculations of term (2) of eq. (6.61), the dropped term and V2 with k2 tau at its corner), 6.6 to 6.9
   * - 46
     - Scoring only the region 3 points would leave out two thirds of the points for five of the six cells.
     - medium
     - Every point stays scored, region 2 points from the region 2 solution, and the region 3 points are a second row.
     - report.test 3.1 and 3.2
   * - 47
     - On the rise edge the term table printed term (2) of eq. (6.65) as +5.19 % for clkinv_2, where eq. (6.52) gives -5.19 %, and term (2) of eq. (6.59) with the sign of a fall. Terms (3) and (4) of eq. (6.59) were printed positive though they shorten the delay. No rise term had a hand calculation.
     - medium
     - Every share is signed as its effect on the delay. Term (2) of eq. (6.65) is taken as eq. (6.52) gives it, (VTp + dV)(cm2 - cm1), the printed term with its sign reversed, and the model document states the reading.
     - model.test 6.10 (term (2) of eq. (6.65) by hand on the rise edge, -5.188 %, and the sign of term (2) of eq. (6.59) at dV = +0.18 V)
   * - 48
     - With the range fixed from the tangent, a convex PMOS law is fitted from 1.2 V though its VT is about 0.91 V, and the held-out points were judged only inside the range, so the law between VT and 1.2 V, which region 2 uses, was never judged.
     - medium
     - Held-out points are judged from the fitted VT plus 0.1 V, below the fitting range where it starts higher. The PMOS then misses at VDS = Vdd between 1.025 V and 1.125 V (worst -24.4 %), and those points stand on the pending list by VGS, so 1.175 V and above still guard the fit.
     - fit.test 5.8 and 8.4; the fit stage of every cell
   * - 49
     - A VT on the edge of its search was accepted without a bracketed minimum. An exponential sweep gave VT = 0 and alpha = 6.89 with no error.
     - low
     - A VT within one scan cell of either end of the search fails the stage.
     - fit.test 3.11, with a law whose VT lies just inside the scan
   * - 50
     - The report said that region 2 points are scored from the region 2 solution, which is wrong where the closed form crosses in another region than ngspice.
     - low
     - The report says that a point whose closed form crosses in region 2 is scored from the region 2 solution.
     - report.test 3.1 (one such point in the case)
   * - 51
     - report.test did not read the simplified figures, so a swap of the simplified and closed columns would pass.
     - low
     - The test reads all three models, on a case whose simplified column differs from the closed one.
     - report.test 3.1 and 3.2
   * - 52
     - A test comment gave the delay that crosses at tn as tau / 2 - 2.1082 ps, which is tn itself.
     - low
     - The comment gives tn - tau / 2 = -2.1082 ps.
     - model.test 9.2

   * - 53
     - The verdict rested on one plain draw of 200 pairs. With the project's seed the sampled sigma of clkinv_2 equalled the linear model on the drawn pairs to 0.1 %, and the 3.6 % and 6.8 % gaps to the prediction came from the draw (drawn dV sigma 0.0644 V against 0.0592 V). With another seed clkinv_2 fall was predicted at 5.501 ps outside 5.588 to 6.804 ps with a 1.07 % residual, and a perfect linear model passed all 12 edges for 798 of 1,000 seeds.
     - high
     - Each output edge's 200 pairs are drawn from the fixed seed and matched: centred, multiplied by the symmetric inverse square root of their sample covariance and scaled to the population's sigma. A pair pushed past 0.18 V is replaced by the next unused pair of the stream and the set is matched again, at most 20 rounds. A plain draw from a second seed is reported beside it and is not a gate.
     - jitter.test 3.8 and 3.9 (covariance to 1e-9, no pair out of range, a redraw), 3.16 and 3.17 (a linear model equals its prediction on 20 seeds); the jitter stage of clkinv_2, dfxtp_1 and dlclkp_2 in CI
   * - 54
     - dlclkp_2 CLK to GCLK fall with dt/dG flipped from 13.76 to -13.76 ps/V passed both checks on the plain draw (sigma 7.615 ps inside 7.467 to 9.092 ps, residual 19.22 %), because a sigma cannot see a sign and the residual barely can when one slope is a tenth of the other.
     - high
     - Each static slope must lie within 10 % of the larger least-squares slope of the same edge's samples, as named gate items. The flipped slope then misses by 26.8 ps/V against 12.7 ps/V.
     - jitter.test 5.8 to 5.14 and 8.4; the dg_sign_flipped fault
   * - 55
     - With a fixed seed and 8 to 12 gated edges, a correct design would fail CI about one run in three, for ever.
     - high
     - As finding 53.
     - jitter.test 3.17; the jitter stage in CI
   * - 56
     - The closed form of every stage misses the interval of its own node (dfrtp_4 CLK to Q rise, stage fall, 1.620 ps against 4.828 to 5.879 ps), and without a pending row for each the full build would stop at the jitter stage.
     - medium
     - Each closed-form miss stands on signoff/pending with its measured figures, from the jitter stage of all six cells.
     - the jitter stage of the full build
   * - 57
     - The jitter stage wrote its check file, which is make's target, before the verdict, so after a missed gate a second make found the target up to date and passed.
     - medium
     - The check file is written only when every gate holds, and is removed first.
     - the jitter stage; make test
   * - 58
     - The documents and the README still described one plain draw, three checks and an unjudged closed form.
     - medium
     - The Supply-Noise Jitter document, the Exalt Design, the README and this table were rewritten for the built check.
     - the documents at the final commit
   * - 59
     - The report left out a cell that the jitter stage had not run without saying so.
     - low
     - The report names every cell whose jitter stage was not run.
     - report.test 4.2
   * - 60
     - A flip-flop or latch is measured at rising clock or gate edges only, so the closed form of its stage rise is never judged, and its 400 stage samples were the union of two matched sets with 398/399 of the population's variance. Neither was stated.
     - low
     - The report and the Supply-Noise Jitter document state the first. The second is gone with finding 65.
     - report.test 4.1
   * - 61
     - On the matched draw the flipped dG also pushes the dlclkp_2 fall residual past its bound (22.2 %), so the fault no longer shows a case that only the slope check catches.
     - low
     - The fault names the slope item, and the patch and documents say that the residual fails too. jitter.test 5.14 holds the case that only the slope check catches.
     - jitter.test 5.14 and 8.4
   * - 62
     - The comment of the noise sequence said that the decks are written to 1 uV, which they are not, and the matched pairs are not rounded.
     - low
     - The comment was corrected.
     - none needed
   * - 63
     - No case put a rail just past 0.18 V against one exactly at it.
     - low
     - The range test is one procedure with a case at and just past the limit on either rail.
     - jitter.test 3.16
   * - 64
     - The listed miss of the first method compared three stored numbers and exercised no code.
     - low
     - The case holds the first method's slopes and sampled sigma, and the prediction and interval are worked out again by the stage's own procedures.
     - jitter.test 9.1
   * - 65
     - The stage samples of a flip-flop were kept by stage edge alone, which mixed the cycles that capture D low and D high. The dfxtp_1 stage node falls in 42.80 ps with D low and 47.36 ps with D high, so the mixed set's sigma read 5.766 ps where the noise alone gives 5.30 ps, and its mean of 45.09 ps missed the model stage's 42.755 ps by 5.5 %.
     - medium
     - The stage samples are kept by output edge, each set with its own matched pairs, and a set whose edges follow both input directions stops the stage. The first grouping's result stays as a listed miss.
     - jitter.test 7.5, 7.5b and 8.3; jitter.test 8.6 (listed miss)
   * - 66
     - The check stage takes any row whose key starts with study:miss:CELL/ARC as the row of a left-out arc, so a closed-form row under study:miss:clkinv_2/A_Y/fall would have passed for the row of a left-out clkinv_2 A to Y arc or a left-out clkinv_2.
     - medium
     - Method misses stand under study:miss:jitter/, as the fit's stand under study:miss:fit/, and the jitter stage looks them up only there.
     - check.test 1.14; jitter.test 7.7 to 7.11
   * - 67
     - The ECSM files used ECSM's group names in a private layout (``ecsm_waveform ("rise_0_0")`` with index_1 the slew, index_2 the load and index_3 the voltage), so an ECSM 2.0 reader could not use them. OpenSTA ignores the groups, so it could not tell.
     - medium
     - The ECSM library group declares the ECSM attributes and states ``ecsm_version : 2.0``, and each transition table holds one integer-named ecsm_waveform per table point, index_1 major, with index_1 the voltages and values the crossing times. The reader takes each waveform's slew and load from its table and fails on a missing, repeated or out-of-range name and on a missing version. Validate and playback read only this layout.
     - validate.test 6.1 to 6.11 on a hand-written case; write.test 4.1 to 4.3; playback.test 6.5; the ecsm_rise_fall_swapped fault
   * - 68
     - The written library had no min_pulse_width group, so STA could not check the width of the gated clock.
     - medium
     - The pulse stage searches the narrowest high and low pulse of CLK of the flip-flops and the clock gate, GATE of the latch and RESET_B of dfrtp_4 on the kit's index for that pin, and the write stage adds the groups.
     - pulse.test, with a second simulation in pulse.test second-1.1; write.test 5.1; signoff's arcs check in the full build
   * - 69
     - The dfrtp_4 RESET_B to Q arc was left out after two rounds (4 of 1170 held-out comparisons, worst fall slew -4.46 ps against 2.07 ps at 0.513 ns and 1.05 fF). The cause was not the grid (finding 30 read the slew as not smooth). The two side states' fall delays cross along a diagonal of the grid, and the whole record of the state with the larger delay was kept, so the slew table stepped by up to 15 ps along that line. A doubled window moved either state's slew by at most 0.24 ps and a quarter of the time step by at most 0.02 ps.
     - medium
     - Each quantity (delay, slew, every crossing time) takes its latest value over the side states, and the window is sized from each state's own delay and slew, so no other arc's decks change. The earlier rule's result stays as a listed miss.
     - arcs.test 1.8 to 1.13, 4.1 and 4.3 on the recorded states; arcs.test 4.2 (listed miss); the dfrtp_4 held-out gate in the full build
   * - 70
     - With the clear arc written, OpenSTA still reported no reset path, because it leaves preset and clear arcs out of its path search by default, and the stimulus never asserted reset_n after cycle 0.
     - medium
     - The STA script sets sta_preset_clear_arcs_enabled, and reset_n is asserted again in cycle 11, where the reset stage holds 1. The reset path is then measured and held to the 10 % gate like every other path.
     - paths.test 3.10 to 3.12 and 7.1 to 7.6; the paths stage
   * - 71
     - A ngspice process ended by a signal was reported as "ngspice exited with status 1", so a kill read as a simulator error.
     - low
     - The pool reads the error code of the closed pipe and names the signal.
     - pool.test 1.7b to 1.7d and 2.8, with a child that kills itself
   * - 72
     - The report counted 44 timed paths, which were 22 distinct paths each reported under min and max with one arrival, and did not say that seven listed port-to-pin paths were not compared.
     - low
     - The report merges rows of one path and one arrival, counts distinct paths and lists every path that is reported but not compared, with its reason.
     - report.test 5.1 to 5.6
   * - 73
     - A timing report that lost a point line of a path (the reset stage's Q, for example) was still planned, because nothing checked that each step of a path either stays on one node or crosses one cell to its output pin.
     - low
     - The paths stage checks every step of every path against the mapped netlist before planning.
     - paths.test 7.7 and 7.8
   * - 74
     - The first pulse stage searched the widths on the kit's index only (0.01, 0.5 and 1.5 ns). The width bends between index values, and the held-out midpoints of that index miss on the optimistic side in the high pulse of every clock pin and the latch's GATE (dfxtp_1 at 1.0 ns, -14.5 ps against 10.7 ps).
     - medium
     - Every interval midpoint is searched and compared with the linear interpolation of the table, and a failing interval gains its midpoint, for at most two rounds, as in the constraint tables. A table that still misses is left out and stands on the pending list. The width still bends near 0.07 ns, between two midpoints that pass in dfxtp_1 (a probe found +8.67 ps against 5.05 ps high and +16.20 ps against 7.01 ps low there, both pessimistic). Starting the index with its first interval halved twice, as the constraint grid does, would put that point in the first round, and is not built.
     - pulse.test held-out cases; doc/design.rst section 7.1; the pending rows of the sdfxtp_1 and dlclkp_2 pulse tables
   * - 75
     - The clock gate's NAND2 model counts only the output node in Ct. At 16.5 ps the node between the series devices holds 1.37 V before the fall and takes 0.77 fC of the 5.23 fC delivered before the rising 50 % crossing, and raising Ct by 15 % moves the numerical rise error from -19.2 % to -9.3 % and the fall from -17.1 % to -7.6 %.
     - medium
     - The stack node becomes a capacitance of its own, as in the NAND model of "Timing Uncertainty in Sigma-Delta Analog-to-Digital Converters", section 6.2.2. Not built yet, so the dlclkp_2 model rows of the report are those of the output node alone.
     - none yet
   * - 76
     - A misspelt top-level key in a cell description (``constraint`` for ``constraints``) exits 0 and writes a complete constraints result with no constraints, which the write stage trusts, so a flip-flop would be written without setup or hold.
     - high
     - The description reader refuses a key it does not know at every level (cell, pin, arc, variant, stage, constraint, pulse and their cases) and checks each count (least, settle) and level (rest, initial, start) by cell and key, so ``least 0`` and ``least many`` fail by name.
     - cells.test 2.1 to 2.4
   * - 77
     - A cache entry that parses but lacks one measurement fails with a bare dictionary error, because a cache hit skips the result checks, and make does not rebuild after util.tcl (the bound) or table.tcl (interpolation) change.
     - medium
     - A cache hit is held to every check of a fresh result, and a bad entry is named with its deck and the advice to delete it. A batch served wholly from the cache says so. ``tclsh exalt.tcl deps`` writes build/deps.mk, the packages and deck templates each stage reads (exalt.tcl included), and build/kit/paths.txt, the kit files with their times, each rewritten only when it changes. Make reads both, so a change to util.tcl or table.tcl reruns the stages that read them and a move of PDK_ROOT rebuilds the header.
     - pool.test 3.1 to 3.3; make.test 1.1 to 1.5
   * - 78
     - A pushout quantity that drops the level condition reads a runt (a trial that crosses at 1.05 times the relaxed delay and falls back) as a pass, so a search converges on the edge of the runt region and writes an optimistic hold. The dlclkp_2 hold with GATE falling has such runts.
     - high
     - The pass flag decides every trial. A trial that misses a level fails and carries no quantity, so no secant step passes through it.
     - constraint.test search-1.5 (a runt region past the boundary, both sides) and search-1.6 (a recorded runt)
   * - 79
     - The still rule's quantity is a step (about -0.15 V on every pass, +1.62 V on every fail), so a secant step lands 8.5 % into the bracket and a start-grid search needs about 20 trials against bisection's 14.
     - medium
     - Still-rule trials carry no quantity, a secant runs only through two latest trials that both carry one, and no search takes more trials than bisection from its bracket.
     - constraint.test search-1.2 (a step-shaped quantity from ±0.5 ns, 14 trials) and search-1.3
   * - 80
     - The cost target did not follow from the method. At about 11 trials a search, 40 % of the dfxtp_1 stage's 2,060 worker-seconds leaves 4.4 trials a search with the relaxed trial included, and the SG13G2 set holds 84 constraint groups, so it needs about 45 hours on two workers.
     - medium
     - The target is 60 % of the bisection's worker-seconds, measured side by side on dfxtp_1.
     - the side-by-side run of README section 5.2
   * - 81
     - A latch recovery while the latch is transparent (sg13g2_dlhr_1 RESET_B, released 0.531 ns before GATE falls) launches Q from RESET_B, so the delay from GATE is about -0.38 ns and the relaxed check stops the stage.
     - medium
     - Such a search takes the latch rule with its delay measured from the constrained pin's edge. Not built yet, since no SG13G2 cell is characterised.
     - none yet (next:sg13g2 rows of the pending list)
   * - 82
     - The kit's sdfbbp_1 tables put the unsafe window between the SET_B and RESET_B releases at -98 to -78 ps (0.0186/0.0186 ns), wholly before RESET_B's release, so a rule judged by the state that the order of release gives has two roots, and both searches fail at both ends of the widened bracket.
     - medium
     - Each non-sequential search is to judge against one fixed end state from clear_preset_var1 and clear_preset_var2. Not built yet.
     - none yet (next:sg13g2 rows of the pending list)
   * - 83
     - The plan's safeguard keeps a secant step between the bracket's midpoint and its passing end, but a step there that passes leaves at least half of the bracket, so the count is not bounded. On the made-up concave quantity of constraint.test (5 ps (1 - exp(-d / 5 ps)) at a distance d past the boundary) from a straddling ±15 ps bracket, that rule takes 13 trials against bisection's 9.
     - medium
     - Each search holds the trial count of bisection from its bracket, and a secant trial is kept only when the worse of its two outcomes leaves a bracket that the remaining trials can halve to the resolution. The search from the inner bracket then has no trial to spare and halves throughout.
     - constraint.test search-1.3 (360 made-up searches, five shapes, both sides, three starts) and search-1.1b
   * - 84
     - A predicted search whose pass rule lies on the wrong side of the clock edge (early, but passing from -125 ps on, bracket -140 to -110 ps) passed at its centre and its closing end, stepped out to 10 ps, 0.5 ns and 2 ns and failed after 5 trials as "passes at both ends of the widened bracket", where the first release failed it after 2 trials as a wrong side.
     - medium
     - A search whose trials still agree at the outer end tries the outer end on the other side, and fails as a wrong side when that one disagrees.
     - constraint.test search-1.12
   * - 85
     - A predicted search closed its bracket in a call of its own, and a search from the inner bracket in the same batch sat idle during it, so a batch could take one call (one step of decks) more than bisection.
     - low
     - Every search takes one trial in every call, whether it is closing, widening or narrowing its bracket. A predicted search that uses its whole budget still takes one call more than bisection from both ends, because its centre and closing end are two calls.
     - constraint.test search-1.13 and bisect-1.8
   * - 86
     - A quantity was read only when a secant used it, so a garbled quantity on another trial, a search whose every quantity was garbled, and a quantity whose sign contradicted the pass flag were all accepted.
     - medium
     - Every recorded trial is checked as it is recorded. Its quantity must be none or a number that is at most zero exactly when the trial passes.
     - constraint.test search-1.8 and search-1.8b
   * - 87
     - The safe part of the bracket is not the plan's (between the midpoint and the passing end). In 72 made-up predicted searches, 90 secant trials fell on the failing side of the midpoint.
     - low
     - None needed. The plan's rule gives no bound on the count (finding 83), and the safe part is defined by that bound, as doc/design.rst section 7 states.
     - constraint.test search-1.3
   * - 88
     - A search widened to ±2 ns stopped after twelve halvings, at 0.37 ps (0.5 to 2 ns), in the first release and in the first secant version alike, although the answer must be resolved to 0.25 ps.
     - low
     - Every search halves to the resolution, in up to fourteen halvings, so a widened search takes one or two trials more than the first release did there.
     - constraint.test bisect-1.3
   * - 89
     - The crossing of a trial was its first one, so an output that crossed half supply, fell back and crossed again before the end of the window passed on the first crossing's delay, and its quantity entered a secant.
     - medium
     - Each trial also measures its last crossing toward the new rail, and a trial whose first and last crossings differ fails and carries no quantity. The pulse stage still measures its first crossing only.
     - constraint.test outcome-1.7 to outcome-1.9
   * - 90
     - The test's reference count for bisection was built from the search's own procedures, a runt was never tied to a recorded trial, and nothing counted the calls of a mixed batch.
     - low
     - The reference is worked out in the test apart from the search, and the runt and call-count cases were added. The round limit is tested on its decision and on the left-out names, and the loop of the stage runs it only in a stage run.
     - constraint.test search-1.3, outcome-1.7, search-1.13 and rounds-1.1 to rounds-1.3
   * - 91
     - make.test compared the inner make's words with "make: ... is up to date", but under ``make test`` the inner make inherits MAKELEVEL and prints "make[2]: ...", so the unit tests and CI would fail.
     - high
     - The tests run the inner make without the outer make's level and flags.
     - make.test 1.1 to 1.8, run under MAKELEVEL=2
   * - 92
     - The description reader did not check an arc variant's initial levels or the pin names of initial levels and rest levels, so ``initial {CLK 0 D 2}`` drove D at 3.6 V, ``D low`` gave a bare Tcl error, and a misspelt held pin left its input without a source.
     - medium
     - Every initial and rest level must be 0 or 1 and name a pin of the cell.
     - cells.test 2.5
   * - 93
     - ``make clean library`` read the lists before clean removed them, and then found no rule for build/kit/paths.txt.
     - medium
     - The kit stamp has a rule of its own that runs ``tclsh exalt.tcl deps``.
     - make.test 1.6
   * - 94
     - With EXALT_BUILD set, deps wrote its lists there while the Makefile read them from build/, so a fresh tree failed and an old one used stale lists.
     - low
     - Make runs deps with EXALT_BUILD unset, because its own targets all lie in build/.
     - make.test 1.8
   * - 95
     - Every goal needed the kit, ``make pending`` and ``make unit`` included, and the kit's Verilog, which no stage reads through the header, was part of the stamp.
     - low
     - Goals that run no stage (clean, pending, reports, liberty, unit) skip deps, and the stamp holds the models, netlist, Liberty and LEF.
     - make.test 1.7
   * - 96
     - deps runs as make reads the Makefile, so ``make -n`` with another PDK_ROOT rewrites the kit stamp, and the next real make reruns every stage, its decks coming back from the cache.
     - low
     - None. A dry run that must show the header's rebuild has to see the new stamp, and the rerun costs Tcl time only.
     - make.test 1.4
   * - 97
     - A settle of 1.5 or 0 windows works in the deck timeline, but the reader refused every settle that is no whole number of at least one.
     - low
     - A settle is any number of windows of at least zero.
     - cells.test 2.5
   * - 98
     - An empty cache entry was read as a miss without a word, and an entry whose absent names are no list gave a bare Tcl error.
     - low
     - An entry that exists is always checked, and its absent names must be a list. The retry loop of the constraint and pulse stages reads entries that the same run has just written, without these words.
     - pool.test 3.2b
   * - 99
     - The header is rebuilt when a kit file's time changes, but the cache key holds the model library only by its path, so a new model file at the same path would be served from the cache.
     - low
     - None yet. The key would have to hold the model files' contents or times, which changes every key of the cache.
     - none
   * - 100
     - sdfxtp_1 SCD hold searched D at the captured level alone, so with D at the other level it was 17.33 ps optimistic at 0.01/0.01 ns.
     - high
     - Both SCD_hold edges search both D levels and write the later.
     - constraint.test side-1.1, side-1.2, side-1.3
   * - 101
     - Tables bent between passing midpoints, such as dfrtp_4 CLK high at 0.1599 ns, +11.33 ps against 6.21 ps.
     - medium
     - Quarter and probe points are compared every round, and pulse refinement runs four rounds.
     - pulse.test bend-1.1, bend-1.2, constraint.test bend-2.1, bend-2.2, held-5.2

3. Open points
==============

The cost of signoff's four fault runs is to be measured on the first full CI run. OpenSTA reads the ECSM groups of a per-cell file without a warning in a trial run, and the ECSM files still stay out of the signoff corner's library list, because signoff judges the NLDM tables.
