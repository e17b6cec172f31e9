=============
Exalt Design
=============

1. Design
=========

Exalt characterises the clock-path cells of sky130_fd_sc_hd at the tt corner (1.80 V, 25 C) with ngspice 45. Every stage is a Tcl package under lib/, run as ``tclsh exalt.tcl STAGE CELL...``, and make runs the stages in order. Each stage reads only the files that earlier stages wrote under build/, so any stage can be rerun alone. Supply, temperature, thresholds, slew derate and units come from the header of the kit's tt Liberty file, and the decks measure at exactly those thresholds.

The stages are given in the following table.

=========== ======================================= ============================================
stage       reads                                   writes
=========== ======================================= ============================================
header      the kit's tt Liberty header             build/kit/header.tcl
arcs        cells/CELL.tcl, decks/arc_grid.sp       build/arcs/CELL.tcl
pins        decks/capacitance.sp, receiver.sp       build/pins/CELL.tcl
constraints decks/constraint.sp                     build/constraints/CELL.tcl
pulse       decks/pulse_width.sp                    build/pulse/CELL.tcl
write       arcs, pins, constraints, pulse widths   build/lib/cells/CELL.lib, build/ecsm/CELL.ecsm.lib
validate    the written files, held-out runs        build/check/CELL.{arcs,ecsm}.csv, CELL.status
merge       every per-cell file whose check passed  build/lib/tt/exalt_tt.lib
check       statuses, merged cell list, pending     exit status of the own gates
fit, model  decks/iv_sweep.sp, bias_caps.sp         build/fit, build/model, term sizes
jitter      decks/static_shift.sp, noise.sp         build/jitter, build/check/CELL.jitter.csv
playback    written ECSM file, receiver tables      build/check/CELL.playback.csv
paths       merged library, synth/, sta/            build/sta, build/check/paths.csv
report      build/check, signoff's report.json      build/report/exalt_report.md
=========== ======================================= ============================================

2. Job Pool
===========

The pool runs as many ngspice processes at once (``ngspice -b``) as ``EXALT_WORKERS`` gives, two when it is unset, through Tcl pipes, each in a run folder of its own process and worker. Every deck sets ``num_threads=1`` and the pool sets ``OMP_NUM_THREADS=1``. A deck's results are cached under the SHA-256 of its full text and the ngspice version line. The deck text holds the model library with its corner, the cell's own subcircuit text, the temperature and every option, so a change to any of them is a cache miss.

A run fails when ngspice exits non-zero, prints an error, aborts a transient, prints a value that is no finite number, leaves out an expected measurement, or echoes a parameter (a load, a slew, a rail) that differs from the one requested by more than 0.1 %. Measurements that a deck may legitimately lack are named in the job. Each stage is held to a count of planned transient steps (``EXALT_STEP_LIMIT``), checked before any deck of a batch runs.

Every transient uses a maximum step of 0.99937 times the smaller of one fiftieth of the input's full swing and 1 ps, with a stop time half a step off the step grid. Times are written to nine digits. Echoed values are compared within 0.1 %, because ngspice prints them to seven digits.

3. Arcs
=======

Each arc starts on the kit's own index values (seven slews from 0.01 ns to 1.5 ns, seven loads up to the arc's max_capacitance), and only the index values are taken from the kit. A cell description lists each arc's stimulus as a list of steps: fast side changes, side changes that move the output and wait for it (settle), and the measured edges with the output edge each must produce. Windows are sized from a first run at the four grid corners, and a point whose crossings are missing is rerun with a doubled window, at most twice. Where side states change the delay, every state is run, and per edge each quantity (delay, slew and every crossing time) takes the latest value of any state. The window of a point is sized from each state's own delay and slew.

For every point the output crossings at 5, 10, 20 ... 90 and 95 % of the supply are taken from the input's 50 % crossing. Delay is the 50 % crossing and slew the 20 to 80 % time over the derate. The midpoint of every slew interval crossed with every load interval is run directly and compared with bilinear interpolation of delay, slew and every crossing. The bound is max(5 %, 2 ps) of the direct value. Failing intervals are split worst first, at most two rounds and at most 16 points per axis.

Quantities are merged one by one because the states of an arc can trade places. The two states of the dfrtp_4 reset arc (clock low and clock high) have fall delays that cross along a diagonal of the grid, from about 0.2 ns input slew at 11 fF to about 0.5 ns at 0.5 fF. Near that line the delays differ by less than 2.5 ps, but the fall slews by up to 15 ps (41.5 ps with the clock low and 28.8 ps with it high at 0.513 ns and 1.05 fF). When the whole record of the state with the larger delay was kept, the slew table stepped along the diagonal, and after two rounds of refinement 4 of 1170 held-out comparisons still missed, worst -4.46 ps against 2.07 ps. Each state alone is smooth there. At the worst point and its four table corners, a doubled window moved either state's slew by at most 0.24 ps and a quarter of the time step by at most 0.02 ps. With the quantities merged one by one, the kit's grid misses once (fall slew at 0.467 ns and 1.05 fF, 2.21 ps against 2.05 ps, where the clock-low slew itself bends), and after one round of refinement the 8 by 7 grid holds all 546 comparisons. The merged slew can exceed the 20 to 80 % time of the merged crossing set, and both are pessimistic.

4. Written Files
================

The NLDM file of a cell holds the kit's cell and pin names, pg_pin groups, area from the kit's LEF, pin capacitances, function strings and ff, latch or statetable groups, and one timing group per arc with related_pin, timing_type and timing_sense. The clock gate carries clock_gating_integrated_cell "latch_posedge" with clock_gate_clock_pin, clock_gate_enable_pin and clock_gate_out_pin. Sequential cells add their setup, hold, recovery and removal groups. The ECSM file holds the same groups in the layout of public ECSM 2.0 libraries. Its library group declares the ECSM attributes with define and define_group statements and states ``ecsm_version : 2.0``, which the NLDM file does not. Inside each rise_transition and fall_transition table, one ecsm_waveform group per table point is named by the point's position in the table, index_1 (slew) major, so with n loads the point of slew i and load j is i * n + j. Each carries an index_1 string of output voltages as a share of the supply and a values string of the crossing times in ns from the input's 50 % crossing, and takes its slew and load from the table's index_1 and index_2. Input pins carry ecsm_capacitance groups that hold the receiver capacitance before and after the delay threshold (doc/playback.rst, section 2.4). Both files name the command and the git revision that made them.

The validate stage parses both written files back, checks the order and direction of every crossing set, and compares them with the held-out runs. A cell with any miss is left out of the merged library and must stand on the pending list by name.

5. Receiver Capacitance
=======================

The pins stage measures each input pin's charge over its full swing and a 0.5 ns settle time (the Liberty capacitance) and, over the kit's slews, the charge before (C1) and after (C2) the delay threshold. ECSM playback drives a clkinv_2 from the interpolated set: the waveform up to the threshold is taken at the added capacitance plus C1, and past it at the added capacitance plus C2, joined at the threshold.

6. Clock Stage Models
=====================

The fit stage takes each cell's clock stage whole, every finger at its own W and L, and fits VT, alpha, Ks, VD0, Kt and Kr of eqs. (6.9) to (6.21) of "Timing Uncertainty in Sigma-Delta Analog-to-Digital Converters", section 6.2.1. VT and alpha are fitted over a VGS range set once from the tangent threshold at the largest transconductance plus 0.1 V, so a stacked pull-down cannot ratchet VT upward. The fit is judged at held-out bias points against 5 %. The law has no drain-voltage term in saturation, so the points at VDS = Vdd / 2 miss, and so do the NAND2 pull-down points of dlclkp_2 at VDS = Vdd, where the series pair does not follow one power law. Those groups stand on the pending list with their worst error, and a miss outside them stops the stage. The model stage evaluates the three-region closed form, the simplified delay and a fourth-order Runge-Kutta solution of eq. (6.22) and reports their errors against ngspice at the stage's own node, over every point and over the points whose output crosses half supply after the input ramp (region 3), with the term-size table.

7. Constraints
==============

Setup, hold, recovery and removal are found by a search on the constrained pin's arrival against the clock edge. Every trial records the output level at the end of its window and its largest departure from the starting rail, and the clock-to-output delay may be absent. The pass flag decides every trial. A search on the start grid begins from a ±0.5 ns bracket, widened once to ±2 ns, and a search whose ends still agree fails by name. Every later search begins from a bracket of ±max(15 ps, 10 %) around the value interpolated from the grid found before it. It tries the centre of that bracket first and then the end on the side where the centre puts the boundary, so a bracket that straddles the boundary costs one trial less than trying both ends. A bracket that does not straddle steps out by four of its widths and then to the ±0.5 ns and ±2 ns ends, and a search whose trials still agree tries the ±2 ns end on the other side, so that a pass rule on the wrong side of the clock edge fails by that name. All searches of a cell advance together, one trial each per step, whether they are closing, widening or narrowing their brackets. A step's trials are split over the workers, and no deck holds more than 300 trials, because ngspice keeps every transient of a deck in memory and a trial costs more the more its deck holds (in the dfxtp_1 stage of git f8e20fb on two workers, 1.30 worker-seconds a trial in two decks of 783 against 0.6 to 0.9 in decks of 150 to 400). Trials take a largest time step of 2 ps at every slew, because the pass rule compares delays at a 10 % pushout, and at that step a trial costs about a third of one at the delay decks' step, while its delays move by less than 0.1 ps (constraint.test step-1.1).

The bracket is then narrowed until it is 1 ns / 4096 (0.244 ps) or less, and its passing end is written. A bracket widened to ±2 ns takes up to fourteen halvings for that, where the first release stopped after twelve (0.37 ps from 0.5 to 2 ns). An edge or latch trial that ends on the other rail with a delay carries a quantity, its delay less 110 % of the relaxed trial's delay. The quantity is at most zero exactly when the trial passes and rises smoothly toward the offset where the output stops switching. A trial that misses a level (an output short of its rail, or one whose first and last crossings of half supply toward the new rail differ, so it fell back in between) fails and carries none, and so does every still-rule trial, whose departure from the rail is a step. Where the two latest trials of a search both carry a quantity, the search takes the secant through them and tries the offset a quarter of the resolution past its zero, seen from the bracket end nearer to that zero and at least half the resolution from it, so that a good estimate closes the bracket onto that end. Each search may take as many trials as bisection from the same bracket would (twelve halvings from the inner bracket, seven after a straddling ±15 ps bracket), and the secant trial is kept only when the worse of its two outcomes still leaves a bracket that the remaining trials can halve to the resolution. That is the safe part of the bracket here. Dekker's rule (between the bracket's midpoint and its passing end) keeps the secant well inside the bracket, but gives no bound on the count. Otherwise the search halves. A search from the inner bracket has no trial to spare and halves throughout, and the trial that a predicted search saves at its centre pays for its first secant step (constraint.test search-1.1 to search-1.5, and search-1.3 for the bound on 360 made-up searches).

Each case of a cell description names one of three pass rules, given in the following table. The rail band is 10 % of the supply (0.18 V). The relaxed trial, which sets the reference delay, places the constrained pin on the passing side, half the sum of both full swings plus 0.5 ns from the related edge. Every trial loads the output with the smallest load of the kit's arc from the related pin (0.5 fF).

===== =================================================================== ==================================================================
rule  a trial passes when                                                  used by
===== =================================================================== ==================================================================
edge  the output ends within the band of the other rail, and its delay     every flip-flop setup and hold, dfrtp_4 recovery, dlclkp_2 setup
      from the related edge is at most 110 % of the relaxed trial's        with GATE rising and hold with GATE falling
latch as edge, with the delay taken from the constrained pin's edge        dlxtp_1 setup_falling
still the output never leaves its starting rail by more than the band      dlxtp_1 hold_falling, dfrtp_4 removal, dlclkp_2 setup with GATE
                                                                           falling and hold with GATE rising
===== =================================================================== ==================================================================

A flip-flop hold case first stores the level opposite to the one its clock edge captures, so the captured value makes an output edge and the hold is judged by that edge's pushout, as setup is. The clock gate's hold with GATE falling starts enabled, so GCLK must give its whole pulse.

The grid starts on the kit's constraint index with the first interval of each axis halved and its first half halved again, because the sky130 tables bend sharply below about 0.13 ns of either slew (0.01, 0.1325, 0.255, 0.5 and 1.5 ns, 5 by 5 points). A kit index that does not rise strictly fails. In every cell of the grid the midpoint, the two quarter points of the related interval at the constrained midpoint and the two quarter points of the constrained interval at the related midpoint are searched directly and compared with bilinear interpolation of the written table, as OpenSTA reads it, so every interval of either axis is seen at a quarter, a half and three quarters of its width across the middle of the other. A table that bends between two midpoints that pass can miss there (constraint.test bend-2.1). The probe points that a cell description names, where a search made apart from the stage found a table missing, are compared in the same way. The bound is max(5 % of the searched value, 2 ps), and a written value below the searched one is optimistic, since it lets the constrained pin move closer to the clock edge than the cell allows. Every point searched in an earlier round that is still off the grid in one axis or both is compared again, because a refinement of one axis leaves a held-out point on a grid line but still between grid points. For each failing point off the grid in both axes, the four edge points beside it (its coordinate on one axis at the two grid values of the other) are searched too. An axis whose edge points err by more than half the bound gains the midpoint of the interval that holds the failing point, and both axes do when neither or both of them err. A failing point on a grid line gains the midpoint of its interval on the other axis. A quarter point is the midpoint of one half of its interval, so once the interval is split it is that half's midpoint and keeps its searched value. Refinement goes on while compared points miss, for at most four rounds (``constraint::rounds``). A constraint that still misses is left out of both written files and must stand on the pending list as study:miss:CELL/ID with its worst error. The validate stage reads the tables back from the written file and writes each comparison to build/check/CELL.constraints.csv, and the check stage fails on any miss of a written table.

The following table gives the constraints stage of each cell, run on 2026-12-20 in separate builds with the first release's bisection, the sdfxtp_1 stage on four workers and the others on two. The committed constraint tables of the other cells in liberty/ are those of the full build of README section 5, which ran the same method, and those of dfxtp_1 come from the new search (below). The worst is the largest error at a compared point of a written table, as a share of its bound.

========= ====================================== =========== ====== ============ ====== ===== ======================================
cell      final grids, related by constrained    comparisons misses worst        trials steps left out
========= ====================================== =========== ====== ============ ====== ===== ======================================
dfxtp_1   D_setup 9x7, D_hold 8x7                275         0      0.879        5,759  60    none
dfrtp_4   D_setup 8x7, D_hold 8x7, RESET_B       344         0      0.967        7,532  62    none
          recovery 10x7, removal 5x5
sdfxtp_1  D 8x7 and 10x7, SCD 7x5 and 6x6,       613         1      0.990        18,455 62    SCE_hold, +3.46 ps against 3.04 ps
          SCE 6x5 and 8x8 (setup, hold)                                                       at 0.875/0.04063 ns
dlxtp_1   D_setup 8x8, D_hold 8x9                302         1      0.908        6,003  57    D_setup, -2.52 ps against 2.00 ps
                                                                                              at 0.75/0.75 ns
dlclkp_2  GATE_setup 8x7, GATE_hold 8x7          238         0      0.996        5,042  59    none
========= ====================================== =========== ====== ============ ====== ===== ======================================

The dfxtp_1 stage, which CI runs, spent 2,060 worker-seconds in ngspice while other runs shared the machine. The 13 probe points of tests/cases/constraint_probe_cases.csv, where the kit-grid tables missed at 12, are within the bound in the written dfxtp_1 and dlclkp_2 tables (constraint.test probe-1.2).

The old stage (git ced4fbd) and the new one (git fa85e5c) ran dfxtp_1 side by side on 2026-12-21, each in its own clone from an empty cache on two workers, started together while two other constraints stages on two workers each shared the machine. Their figures are given in the following table. The model loads are the decks run, since every deck loads the models once.

======================= ============== ==============
figure                  bisection      safeguarded
======================= ============== ==============
trials                  5,759          5,323
searches                513            537
trials a search         11.23          9.91
start-grid searches     100, 14.02     100, 14.04
later searches          413, 9.31      437, 7.74
secant trials           0              1,322
steps                   60             66
decks (model loads)     107            113
worker-seconds          4,937.2        4,717.5
wall time               2,738 s        2,667 s
final grids             9x7, 8x7       9x7, 9x7
======================= ============== ==============

The new stage needed 95.5 % of the old stage's worker-seconds against the 60 % sought, and the measured ratio stands on the pending list as perf:constraints:dfxtp_1. Each search keeps its relaxed trial, and the hundred searches of the start grid have no trial to spare under bisection's count, so they halve throughout in both stages. Only the later searches gain, by 17 %. The new stage also found one more pessimistic miss in round 0. At D_hold rise 0.3775/0.07125 ns its passing end lay at -19.51 ps against the old search's -19.33 ps, both within the resolution of the boundary, so the table's -17.5 ps there just passed the 2 ps bound for the old stage and just missed it for the new one, and the refinement that followed searched 24 more points. Every grid point that both final grids share (238, compared on the two result files by a short script outside the project) agrees within 0.209 ps (D_setup rise at 0.07125/0.01 ns), so no pair differs by more than 0.5 ps. The new stage holds all 285 of its comparisons, worst 0.839 of the bound.

The new search was also run on three more cells, each alone in a clone with the same constraint code on two workers, on 2026-12-21 while other stages shared the machine. Their figures are given in the following table, beside the first release's trials from the table above.

========= ================================= =========== ====== ====== ====== ============ ==============
cell      final grids, related by            comparisons misses rounds trials steps        trials before
          constrained
========= ================================= =========== ====== ====== ====== ============ ==============
dfrtp_4   D_setup 9x7, D_hold 8x7, RESET_B   363         0      2      6,947  66           7,532
          recovery 10x7, removal 5x5
dlxtp_1   D_setup 8x9, D_hold 8x9            326         0      3      5,700  69           6,003
dlclkp_2  GATE_setup 8x7, GATE_hold 8x7      238         0      2      4,451  61           5,042
========= ================================= =========== ====== ====== ====== ============ ==============

The dlxtp_1 stage (git fa85e5c, 3,245.0 worker-seconds) held all its comparisons after the third round, so with up to four rounds its setup is written once the full build is repeated. The dfrtp_4 and dlclkp_2 stages ran at git f6ac459 (6,994.3 and 2,778.2 worker-seconds). The committed dlxtp_1, dfrtp_4, dlclkp_2 and sdfxtp_1 files are still those of the two-round bisection. A four-round sdfxtp_1 stage was stopped after step 5 of about 60, so its SCE hold is still unknown under the new method.

7.1 Minimum Pulse Width
-----------------------

The clock pins of the flip-flops and the clock gate, the latch's GATE and the RESET_B of dfrtp_4 carry one timing group with ``timing_type : "min_pulse_width"`` and the pin itself as related_pin. Its rise_constraint holds the narrowest high pulse and its fall_constraint the narrowest low pulse over the pin's own transition, on a one-axis template of related_pin_transition. The index starts as the kit's index for that pin's width table (0.01, 0.5 and 1.5 ns) and gains points where the held-out check misses. Only the starting index is read from the kit. STA needs these groups to check the width of a gated clock.

A pulse is two library ramps of the pin's slew, and its width is the time between their 50 % crossings. A pulse narrower than its full swing turns where its two ramps meet, below the rail, so the narrowest pulses at slow slews never reach the rail (at 1.5 ns a 214 ps pulse peaks at about 0.98 V). The tip of such a pulse is cut flat over 1/100 of the shorter of width and full swing, because ngspice warns of PWL corners that do not rise in time. The cut lies on the ramps' own lines, so both 50 % crossings stay in place.

A trial passes when the output reaches within the 10 % band (0.18 V) of its new rail, keeps it to the end of the window where the case holds it, and crosses half supply, measured from the judged edge's 50 % crossing, at most 110 % of the relaxed trial's delay later. The relaxed trial is the full swing plus 3 ns wide. A trial that misses a level fails whatever its delay. The judged edge and the new rail of each pin are given in the following table, with the reason for each. The high RESET_B pulse and the low GATE pulse move no output, so they have no table, as in the kit.

========= ======= ===== ========= ==================================== ===================================================================
cell      pin     pulse judged    output and rail                      reason
========= ======= ===== ========= ==================================== ===================================================================
flip-flop CLK     high  leading   Q takes the stored D and keeps it    the rising edge captures, and the slave must hold Q once CLK falls
flip-flop CLK     low   trailing  Q takes the new D and keeps it       the master must capture D while CLK is low, which the next rising
                                                                       edge shows
dfrtp_4   RESET_B low   leading   Q falls to 0 and stays there         the pulse must clear both latches before RESET_B returns, with CLK
                                                                       low and with CLK high
dlxtp_1   GATE    high  leading   Q takes the new D and keeps it       the opened latch must pass D and hold it when GATE falls
dlclkp_2  CLK     high  leading   GCLK at 0.5 fF reaches the high rail with GATE latched high GCLK follows CLK, so it falls again with CLK
                                  (a heavier GCLK load needs a wider
                                  pulse)
dlclkp_2  CLK     low   trailing  GCLK rises and stays high            the latch must take the new GATE while CLK is low
========= ======= ===== ========= ==================================== ===================================================================

Each direction of Q is a case (and, for sdfxtp_1, the data and the scan input), and the widest case is written. A search tries 2 ps and the full swing plus 0.5 ns first, moves its wide end once to the full swing plus 2 ns, and fails by name when its two ends agree. It is then bisected until its bracket is 0.25 ps or less, in at most twelve steps (0.73 ps at 1.5 ns), and the passing end is written. All searches of a cell advance together, with the constraint trials' 2 ps largest step and their rerun factors. A step's trials are split over the workers when each deck gets at least six, because a trial runs about 1.7 s against 3.4 s of model loading, and into more decks than workers past 300 trials a deck.

The index points and, in the same decks, the quarter, half and three-quarter points of every interval of the index and the probe transitions of the cell description are searched, every case from the same bracket, and the widest case of each point off the index is compared with the linear interpolation of the table at that transition, as OpenSTA reads a one-axis table. The bound is max(5 % of the searched width, 2 ps). A written width below the searched one is optimistic, because it lets a pulse pass that the cell cannot take. The high and low tables of a pin share one index, as in the kit, so an interval that misses at any of its points in either table gains its midpoint in both, with the searched widths, and the quarter points of its two halves are searched next. Intervals are split worst first, at most four rounds of refinement are run, as in the constraints stage, because a bend near one end of an interval is seen at a quarter point and needs one halving more than a midpoint miss, and an index holds at most 12 transitions. Every searched point still between index values is compared again in each round.

Each comparison of the last round is written to build/check/CELL.pulse.csv under the name CELL/PIN/high or low/TRANSITION, with its side, and the result file records for each pin and pulse whether its table passed and its largest error as a share of the bound. A table that still misses is left out of both written files, and a pin with neither table gets no min_pulse_width group. It must stand on the pending list as study:miss:CELL/PIN_pulse_high or study:miss:CELL/PIN_pulse_low with its worst error, and the pulse stage fails on a left-out table without its row.

The following table gives the pulse stage of each cell, run one cell at a time with ``EXALT_WORKERS=1 tclsh exalt.tcl pulse CELL`` at git 94f8be9 with this change not yet committed, on 2026-12-21 while two full builds shared the machine. The full build of README section 5 ran the same stage on two workers at git 180a29f and wrote the same widths and held-out comparisons to the last digit of build/check/CELL.pulse.csv. The index-point decks (13 steps in every cell) came from the cache of the earlier run on the kit's index, so the trials and steps count them, while the worker-seconds are those of the held-out and refinement decks alone. The worst is the largest error at a compared point of a table, as a share of its bound. Since git 1776a76 the index and held-out searches of a round bisect in the same decks, so round zero takes 13 steps instead of 26. ``EXALT_BUILD=... tclsh exalt.tcl pulse dfxtp_1`` on a copy of the full build then ran 540 trials in 26 steps on two workers (709.1 worker-seconds while a CI run shared the machine) and wrote the same widths and held-out comparisons to the last digit.

========= ============================================ =========== ====== ===== ====== ===== ============== ====================================
cell      final index (ns)                             comparisons misses worst trials steps worker-seconds left out
========= ============================================ =========== ====== ===== ====== ===== ============== ====================================
dfxtp_1   CLK 0.01, 0.255, 0.5, 1.0, 1.5               8           0      0.860 540    39    539            none
dfrtp_4   CLK 0.01, 0.5, 1.0, 1.5, RESET_B 0.01, 0.5,  8           0      0.663 570    39    580            none
          1.5
sdfxtp_1  CLK 0.01, 0.1325, 0.255, 0.5, 1.0, 1.5       10          2      1.563 1,320  52    1,071          CLK high, +6.26 ps against 5.05 ps,
                                                                                                            and CLK low, +11.90 ps against
                                                                                                            7.61 ps, both at 0.07125 ns
dlxtp_1   GATE 0.01, 0.5, 1.0, 1.5                     3           0      0.841 210    39    329            none
dlclkp_2  CLK 0.01, 0.1325, 0.255, 0.5, 1.0, 1.5       10          1      1.813 330    52    437            CLK low, +12.90 ps against 7.12 ps
                                                                                                            at 0.07125 ns
========= ============================================ =========== ====== ===== ====== ===== ============== ====================================

Every miss on the kit's index is optimistic and lies in the high pulse (at 1.0 ns in every clock pin and the latch's GATE, and also at 0.255 ns in dfxtp_1, sdfxtp_1 and dlclkp_2). The high width bends between index values there, and in the flip-flops and the latch it peaks between 1.0 and 1.5 ns. The misses that remain after two rounds are pessimistic and lie at 0.07125 ns, because the width rises slowly up to about 0.07 ns and steeply after it (sdfxtp_1 low pulse 143.5, 152.3 and 184.9 ps at 0.01, 0.07125 and 0.1325 ns). Midpoint checks cannot see such a bend between two midpoints that pass (constraint.test held-5.1). A probe of the written dfxtp_1 table at 0.07125 ns, which its own rounds never reached, searched 100.9 ps high and 140.2 ps low against 109.6 and 156.4 ps written, so the table misses there on the pessimistic side by 8.67 ps against 5.05 ps and by 16.20 ps against 7.01 ps. At 0.19375 ns the same probe held (+0.94 and +2.63 ps). The probe ran 120 trials and 174 worker-seconds outside the stage, and no other point between midpoints was probed.

The dfxtp_1 widths are given in the following table, from the run above, which took 9 minutes 5 seconds and 360 trials beyond the 180 of the index points. The kit's tt values are printed for comparison only. The kit has no value at the added transitions, and its widths at 0.5 and 1.5 ns are its full swings.

========= ========= =========== ============= ========= =========== ============
slew (ns) high (ps) set by      kit high (ps) low (ps)  set by      kit low (ps)
========= ========= =========== ============= ========= =========== ============
0.01      96.5      Q rising    168.7         127.9     Q falling   208.2
0.255     148.9     Q rising                  242.0     Q rising
0.5       185.6     Q rising    833.3         348.2     Q rising    833.3
1.0       214.5     Q rising                  515.2     Q rising
1.5       214.3     Q rising    2500.0        657.1     Q rising    2500.0
========= ========= =========== ============= ========= =========== ============

The held-out comparisons of the same run are given in the following table. Round 0 is the kit's index, where both high-pulse midpoints miss, so 0.255 and 1.0 ns join the index. Round 1 is the written table, and every point holds.

===== ========= ============= ============= ============= =============
round slew (ns) high searched high error    low searched  low error
                (ps)          (bound) (ps)  (ps)          (bound) (ps)
===== ========= ============= ============= ============= =============
0     0.255     148.9         -7.9 (7.4)    242.0         -4.0 (12.1)
0     1.0       214.5         -14.5 (10.7)  515.2         -12.5 (25.8)
1     0.1325    118.2         +4.5 (5.9)    177.3         +7.6 (8.9)
1     0.3775    170.4         -3.1 (8.5)    298.7         -3.6 (14.9)
1     0.75      205.1         -5.1 (10.3)   436.4         -4.8 (21.8)
1     1.25      216.9         -2.5 (10.8)   588.1         -2.0 (29.4)
===== ========= ============= ============= ============= =============

A hand deck with a behavioural clock source and a 0.5 ps step (pulse.test second-1.1) keeps Q within 10 % pushout at the written high width at 0.01 ns (9.7 % for Q rising) and the written low width at 0.5 ns, and misses 2 % narrower (15.5 % pushout, and no low-pulse capture). The join into the per-cell files was tried in a separate build folder, first with the widths on the kit's index and again with the refined tables above. OpenSTA and Yosys read both files with no warning each time. On the refined file OpenSTA's report_check_types -min_pulse_width requires 0.1227 ns of high pulse at a 0.1325 ns clock transition, the stage's own interpolation, so a 0.1220 ns pulse is flagged and a 0.1235 ns pulse is met.

8. Jitter
=========

dt/dV and dt/dG are the slopes of the best linear predictor of the delay over both rails. They come from nine static runs on a 3 by 3 grid of rail shifts whose nodes (0 and ±0.0996 V at 1.8 V) and weights (0.647 and 0.177) match the second and fourth moments of the truncated rail noise. Each slope is a central difference at the outer nodes, weighted over the other rail's nodes, which is exact for a delay cubic in each rail with cross terms. These moment-matched slopes make the gated prediction. The same deck also gives the small-signal slopes (central differences of ±0.01 Vdd on one rail at a time), and the fit gives the closed-form slopes of eqs. (6.62) and (6.66).

One noise transient per clock arc holds 200 samples of each output edge. Each edge's 200 (dV, dG) pairs are drawn from the one fixed seed that every cell shares and then shifted, decorrelated and scaled until their mean is zero and their sample covariance is the population's, so a linear model gives exactly its predicted sigma and the 95 % chi-square interval of the sampled sigma judges the model and not the draw. The gated prediction must fall inside that interval, each static slope must agree with the least-squares slope of the samples within 10 % of the larger of that edge's two least-squares slopes, and the rms residual of the per-sample prediction must stay within 20 % of the sampled sigma. The small-signal prediction is judged against the same interval, and the closed form against the interval of the clock stage's own output node, which the same run samples. A miss of either stands on signoff/pending by name. A plain draw from a second seed runs beside it and is reported, not gated. A sweep of the noise step time from 10 ps to 10 ns (section 6.5) runs outside CI.

9. Timed Paths
==============

An 8-bit shift register with a clock gate, a reset stage, a scan entry and an output latch is built from the cells that the merged library holds, mapped by Yosys, timed by OpenSTA (with SDF written and read back) and simulated at transistor level from the mapped netlist. Every timed path must agree with ngspice within 10 %.

10. Checks and Pending List
===========================

signoff (``signoff run signoff/exalt.toml``) reads and re-simulates the merged library and compares it with the kit's tables. The project's own gates are the held-out tables and crossings, playback, timed paths, jitter and the alpha-power fit, and each fails CI when missed outside its listed misses. The check stage also has OpenSTA and Yosys read every per-cell and ECSM file, which signoff does not read, and fails on any warning. signoff/pending lists every unmet figure, and CI prints it. A row that would excuse an item of an accuracy gate (a held-out point, a playback arrival, a jitter edge or slope, a timed path or the stage row of one of them) fails the check stage, while a left-out cell or arc stands as study:miss:CELL or study:miss:CELL/ARC.

The faults of the specification are planted by signoff in copies of the project, each from a patch under tests/faults, as the following table shows.

======================= ============================================= ===================================
fault                   planted in                                    caught by
======================= ============================================= ===================================
ecsm_rise_fall_swapped  the clkinv_2 ECSM file                         read-back order check of A to Y
ps_as_ns                clkinv_2 delay tables written in ps            signoff's arcs item of A to Y rise
alpha_exchanged         the clkinv_2 fit                               fit check of the n network
dv_sign_flipped         the clkinv_2 jitter sensitivity                residual check of A to Y
dg_sign_flipped         the dlclkp_2 jitter sensitivity                slope check of CLK to GCLK fall
======================= ============================================= ===================================

11. CI
======

CI rebuilds clkinv_2 and dfxtp_1 from ngspice with their constraints, fit, models, jitter and playback, and takes the other cells from their committed files under liberty/. It also runs the fit and jitter stages of dlclkp_2, because the dg_sign_flipped fault is planted there. It then runs the unit tests, signoff, the report and prints the pending list. signoff's rebuilt check compares every committed NLDM and ECSM file with the one in build/. For the two CI cells that is the fresh file, and for the other four it is a copy in CI and a fresh file only in a full build.

The budget is set by counts. Each stage may plan at most 40 million transient steps (``EXALT_STEP_LIMIT``), which at 0.18 ms per flip-flop step is the 60 minutes of CI on two workers. A clean-clone run of ``.ci/run`` with an empty HOME at git 4225f1a spent 2,047 s (34.1 minutes) in ``make test`` on this 8-core machine, while a four-worker probe shared the machine for most of the dfxtp_1 constraints stage, which spent 2,491.7 worker-seconds there. Before the constraint held-out check, a run at git 322e4df spent 941 s. On 2026-12-21 a clean-clone run at git a3a5da5 spent 4,960 s (82.7 minutes) in ``make test`` with nothing else running, and passed, a run at git afe60e9 spent 4,160 s while other runs shared the machine, and a run at git f6ac459, with the new constraint search, spent 4,690 s while two constraints stages on two workers each shared the machine for most of it, and passed. That day a deck that only loads sky130.lib.spice took 9.1 to 9.9 s of one core against the 3.38 s measured on 2026-12-20, so every deck ran about 2.7 times slower. The pulse stage of dfxtp_1 adds 540 trials to CI. The miss of the 60 minutes stands on signoff/pending as perf:ci-time.
