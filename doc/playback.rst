===============
ECSM Playback
===============

1. Design
=========

The playback stage drives a sky130_fd_sc_hd__clkinv_2 with the written ECSM waveform of each arc and output edge, and compares the clkinv_2 output with a direct transistor-level run of the same two stages. The next stage is always a clkinv_2, so every played edge makes the next stage switch.

For a point of input slew S and added capacitance C, the driver's ECSM set is interpolated bilinearly in slew and load at S and C_A + C. C_A is the measured capacitance of the clkinv_2 input A for the edge it sees, which is the driver's output edge. In the playback run the interpolated set is an ideal PWL source on the clkinv_2 input, and the clkinv_2 output carries C. In the direct run the cell itself is driven by the library ramp of slew S on its own stimulus variant, and its output carries the clkinv_2 input and C. The clkinv_2 output again carries C. The two runs therefore differ only in the driver.

The arrival is the time from the driver input's 50 % crossing to the clkinv_2 output's 50 % crossing. Playback and direct arrivals must agree within max(5 % of the direct value, 2 ps) at every point, which is the specification's bound for points that no fit or table used. The stage exits non-zero when any item misses.

2. Played Waveform
==================

Each ECSM set gives the crossing times at fixed fractions of the supply, measured from the driver input's 50 % crossing. The PWL corners are these crossings in time order. Each end segment is extended along its own slope to the rail, and the source holds the rails before the first corner and after the last. One source plays the arc's edges in the order of the cell's stimulus, so a clkinv_2 driver plays its falling edge first and dfxtp_1 plays its rising edge first.

The corner times are deck parameters, and one deck runs many points with alterparam and reset. Every point echoes the played 20 % to 80 % time and the added capacitance, and the pool rejects a point whose echo differs from the request.

3. Held-out Points
==================

Every arc is compared at 36 points, 6 input slews by 6 added capacitances. The points are chosen on the written ECSM grid as follows:

- The slew points are the midpoints of 6 slew intervals, spread evenly from the first interval to the last.
- The load points are placed only in load intervals whose lower end is at least the larger of the two C_A values. With 6 or more such intervals they are the midpoints of 6 intervals spread from the first to the last. With fewer, each interval takes evenly spaced points and the last intervals take one extra.
- C is the load point less the mean of the two C_A values, so each edge is looked up about 0.02 fF from the load point.
- Every lookup must lie at least 1 % of its interval width away from both grid lines, otherwise the stage stops.

Every point is therefore off the grid in both axes, and both last intervals are used. The next-stage capacitance is given in the following table (build/pins/clkinv_2.tcl, made by ``tclsh exalt.tcl pins clkinv_2``).

============ =========== ===========
pin          rise (fF)   fall (fF)
============ =========== ===========
clkinv_2 A   4.489       4.448
============ =========== ===========

The points of the current runs are listed in the following table.

========= =============================================== ================================================
cell      slews (ns)                                      added capacitances (pF)
========= =============================================== ================================================
clkinv_2  0.01653 0.07047 0.1624 0.5586 0.9692 1.394      0.001335 0.007234 0.02036 0.04921 0.1038 0.3247
dfxtp_1   0.01653 0.03809 0.0878 0.2024 0.4665 1.075      0.009397 0.01426 0.03187 0.04462 0.09077 0.1242
========= =============================================== ================================================

4. Direct Run
=============

The direct deck is built like the arc grid deck, with the cell's stimulus variant, the clkinv_2 and two capacitors named cdrive and cnext. Where an arc has several variants, the variants written at the four grid corners around the point are run, and the one with the largest driver delay is compared, because the written delay is that of the slowest variant.

Every point's window is sized from the interpolated set's last corner plus a next-stage allowance of 0.1 ns and 8 ps per fF added. At the end of each window the driver and the clkinv_2 output must be within 5 % of the supply of their final rails. A point that misses this is rerun with a doubled window, at most twice, and then the stage stops. Before each measured edge both outputs must be within 10 % of the supply of their starting rails, otherwise the stage stops at once.

5. Checks Before Any Deck
=========================

The stage reads the ECSM file back from build/ecsm and checks every written set before any waveform is built. A set whose voltages do not rise through (0, 1), whose times do not rise with the voltage on a rising edge, or whose times do not fall with the voltage on a falling edge fails as an order item of its arc, and that arc is not played back. A missing or unreadable ECSM file, a waveform with fewer times than voltages, a missing pin capacitance, or an arcs file whose grid differs from the ECSM grid stops the stage.

6. Output
=========

The stage writes build/check/CELL.playback.csv, one row per item, with the columns given in the following table. The file is deleted when the stage starts, so a stopped stage leaves none behind.

=============== ==================================================================
column          content
=============== ==================================================================
item            cell/arc/edge/point for an arrival, cell/arc/edge/order/point for an order check
playback_ps     arrival of the played waveform
direct_ps       arrival of the direct run
error_ps        playback less direct
bound_ps        max(5 % of direct, 2 ps)
pass            1 or 0
=============== ==================================================================

The edge is the driver's output edge, and the point is named by the input slew and the added capacitance (order items by the grid slew and load). Order items leave the four time columns empty.

7. Results
==========

Both cells were run with ``EXALT_WORKERS=1 tclsh exalt.tcl playback CELL`` on the ECSM files that ``tclsh exalt.tcl write CELL`` made. The results are given in the following table. Runs are transient runs, and the wall time is for one worker with an empty cache.

========= ======== ====== ============================================ ================ ====== ===== ========= ======
arc       compared misses worst item                                   error / bound    runs   decks steps     time
========= ======== ====== ============================================ ================ ====== ===== ========= ======
clkinv_2  72       5      clkinv_2/A_Y/fall/1.394ns/0.001335pF         12.42 / 7.51 ps  72     2     384,517   40 s
dfxtp_1   72       0      dfxtp_1/CLK_Q/fall/0.01653ns/0.009397pF      3.98 / 13.30 ps  72     2     597,602   106 s
========= ======== ====== ============================================ ================ ====== ===== ========= ======

Every arc costs 36 direct and 36 playback runs in two decks, plus one rerun for each point whose window is doubled. None was needed in these runs.

The clkinv_2 misses are listed in the following table. All are falling driver edges at the smallest added capacitance.

======================================== =========== ========= ========= =========
item                                     playback    direct    error     bound
======================================== =========== ========= ========= =========
clkinv_2/A_Y/fall/0.01653ns/0.001335pF   52.37 ps    48.69 ps  3.68 ps   2.43 ps
clkinv_2/A_Y/fall/0.07047ns/0.001335pF   70.89 ps    67.47 ps  3.43 ps   3.37 ps
clkinv_2/A_Y/fall/0.5586ns/0.001335pF    139.44 ps   131.37 ps 8.06 ps   6.57 ps
clkinv_2/A_Y/fall/0.9692ns/0.001335pF    156.54 ps   145.91 ps 10.63 ps  7.30 ps
clkinv_2/A_Y/fall/1.394ns/0.001335pF     162.58 ps   150.16 ps 12.42 ps  7.51 ps
======================================== =========== ========= ========= =========

8. Receiver Load
================

The ECSM lookup stands for the clkinv_2 input with one linear capacitance per edge, and the real input does not load the driver like that capacitance. On a falling driver edge the driver output reaches half supply earlier with the clkinv_2 than with the linear load, and the played waveform is late by about the same amount. The falling errors run from -0.84 ps to 12.42 ps for clkinv_2 and from -1.46 ps to 6.85 ps for dfxtp_1, and most are near 3.5 ps at small slews. The rising errors run from -7.38 ps to 8.20 ps and from -5.97 ps to 2.65 ps, and none misses.

The second simulation in tests/playback.test shows this without interpolation. At 0.2 ns and 10 fF added, the set is measured at exactly C_A + C and played back. The results are given in the following table (``tclsh tests/run.tcl -file playback.test``).

=========== =============================== =============================== ============== ============= ==============
edge        driver 50 % on the linear load  driver 50 % on the clkinv_2     hand deck      stage direct  playback
=========== =============================== =============================== ============== ============= ==============
fall        113.06 ps                       108.27 ps                       176.69 ps      176.69 ps     180.93 ps
rise        131.06 ps                       131.39 ps                       193.82 ps      193.82 ps     194.57 ps
=========== =============================== =============================== ============== ============= ==============

The stage's direct deck and the hand-written deck in tests/cases agree to 0.001 ps. The playback is 4.24 ps late on the falling edge (2.4 %) and 0.76 ps late on the rising edge. Where the bound is near 2 ps, that offset is a miss. The pins stage measures one average capacitance per edge, and no split of the receiver capacitance at the delay threshold is measured, so the misses stand.
