===============
ECSM Playback
===============

1. Design
=========

The playback stage drives a sky130_fd_sc_hd__clkinv_2 with the written ECSM waveform of each arc and output edge, and compares the clkinv_2 output with a direct transistor-level run of the same two stages. The next stage is always a clkinv_2, so every played edge makes the next stage switch.

For a point of input slew S and added capacitance C, the driver's ECSM set is interpolated bilinearly in slew and load at S and C + C1. C1 is the receiver capacitance of the clkinv_2 input A up to its delay threshold, for the edge it sees (the driver's output edge), taken at the driver's output slew. In the playback run the interpolated set is an ideal PWL source on the clkinv_2 input, and the clkinv_2 output carries C. In the direct run the cell itself is driven by the library ramp of slew S on its own stimulus variant, and its output carries the clkinv_2 input and C. The clkinv_2 output again carries C. The two runs therefore differ only in the driver.

The arrival is the time from the driver input's 50 % crossing to the clkinv_2 output's 50 % crossing. Playback and direct arrivals must agree within max(5 % of the direct value, 2 ps) at every point, which is the specification's bound for points that no fit or table used. The stage exits non-zero when any item misses.

2. Receiver Load
================

2.1 Measurement
---------------

The pins stage (``tclsh exalt.tcl pins CELL``) measures the receiver capacitance of every input pin in one deck per cell (decks/receiver.sp). Each point is one of the seven slew index values of the cell's first arc. In each point every input pin in turn rises and falls with the library ramp while the other inputs hold their rest levels and the outputs are open. The charge drawn from the pin's source is integrated from the start of the ramp to the input threshold crossing (Q1), and from there to 0.5 ns after the end of the ramp (Q2). The capacitances are:

- ``C1 = |Q1| / (s Vdd)``
- ``C2 = |Q2| / ((1 - s) Vdd)``

where s is the share of the swing before the threshold (input_threshold_pct / 100 on a rising edge, 1 - input_threshold_pct / 100 on a falling edge, 0.5 on both at tt). A rising edge must draw charge and a falling edge return it in both segments, otherwise the stage stops. Every point echoes its input slew and its threshold crossing time, and the pool rejects a point whose echo differs from the request.

The tables are stored in build/pins/CELL.tcl under the key ``receiver`` of each pin, beside the full-swing figures (``rise``, ``fall``, ``capacitance``), which are unchanged and still give the NLDM pin capacitance. The clkinv_2 input A is given in the following table (fF, ``EXALT_WORKERS=1 tclsh exalt.tcl pins clkinv_2``). The full-swing figure is 4.495 fF on both edges.

=========== ========== ========== ========== ==========
slew (ns)   C1 rise    C2 rise    C1 fall    C2 fall
=========== ========== ========== ========== ==========
0.01        3.611      5.381      3.017      5.973
0.02305     4.079      4.909      3.137      5.851
0.05313     4.437      4.552      3.214      5.777
0.1225      4.709      4.285      3.261      5.728
0.2823      4.902      4.089      3.293      5.696
0.6507      5.127      3.864      3.316      5.674
1.5         5.401      3.590      3.330      5.660
=========== ========== ========== ========== ==========

On a falling input most of the Miller charge of the clkinv_2 arrives after its input has passed half supply, so C1 lies 26 % to 33 % below the full-swing figure. On a rising input C1 grows with the slew and exceeds the full-swing figure above about 0.07 ns.

2.2 Check Against a Linear Load
-------------------------------

tests/pins.test compares C1 with a second simulation (tests/cases/receiver_linear.sp). A clkinv_2 driven at 1.0 ns input slew drives a clkinv_2 whose output is open, and a copy of the driver drives linear loads of 2 to 6 fF in 0.5 fF steps. The linear load that gives the same driver 50 % crossing is found by linear interpolation, and C1 is measured by the stage's own deck at the driver's output slew of each edge. The results are given in the following table. They must agree within 10 %.

====== ================== ================== ========== ============
edge   driver slew (ps)   linear load (fF)   C1 (fF)    full swing
====== ================== ================== ========== ============
fall   154.23             3.332              3.273      4.495
rise   147.51             4.810              4.751      4.495
====== ================== ================== ========== ============

2.3 Lookup
----------

The driver's output slew depends on the load, and C1 depends on that slew. The load is therefore found in a fixed count of three rounds. The first round starts from C plus the full-swing figure of the edge. Each round interpolates the set at the current load, takes the 20 % to 80 % time of the set as the output slew, interpolates C1 linearly in that slew (the end intervals extrapolate) and sets the load to C + C1. The set at the final load is the one played back. C2 is measured and stored but not used by the playback.

2.4 Liberty Form
----------------

``pins::ecsm_capacitance_text SHORT PIN`` returns the receiver tables of one pin as ECSM groups for its pin group, in ns and pF. Each edge has two groups, and threshold_pct gives the share of the swing, in percent, completed at the end of the segment. The first group of the clkinv_2 input A is shown below.

::

    ecsm_capacitance (rise) {
        threshold_pct : 50;
        index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
        values ("0.003610511, 0.0040791, 0.004437122, 0.004708833, 0.004901756, 0.005126711, 0.005400656");
    }

The second rising group has threshold_pct 100 and the C2 values, and the two falling groups follow in the same order. OpenSTA 3.1.0 reads tests/cases/receiver_inv.lib, which holds these groups, with no warning. OpenSTA reads groups that it does not model without any message, so this shows only that the text is sound Liberty.

3. Played Waveform
==================

Each ECSM set gives the crossing times at fixed fractions of the supply, measured from the driver input's 50 % crossing. The PWL corners are these crossings in time order. Each end segment is extended along its own slope to the rail, and the source holds the rails before the first corner and after the last. One source plays the arc's edges in the order of the cell's stimulus, so a clkinv_2 driver plays its falling edge first and dfxtp_1 plays its rising edge first.

The corner times are deck parameters, and one deck runs many points with alterparam and reset. Every point echoes the played 20 % to 80 % time and the added capacitance, and the pool rejects a point whose echo differs from the request.

4. Held-out Points
==================

Every arc is compared at 36 points, 6 input slews by 6 added capacitances. The points are placed with the full-swing figures of the clkinv_2 input, as follows:

- The slew points are the midpoints of 6 slew intervals, spread evenly from the first interval to the last.
- The load points are placed only in load intervals whose lower end is at least the larger of the two full-swing figures. With 6 or more such intervals they are the midpoints of 6 intervals spread from the first to the last. With fewer, each interval takes evenly spaced points and the last intervals take one extra.
- C is the load point less the mean of the two full-swing figures.
- The lookup load C + C1 of every edge must lie at least 1 % of its interval width away from both grid lines, otherwise the stage stops.

Every slew point lies off the grid, every lookup load is checked to lie off it, and both last intervals are used. The points of the current runs are listed in the following table.

========= =============================================== ================================================
cell      slews (ns)                                      added capacitances (pF)
========= =============================================== ================================================
clkinv_2  0.01653 0.07047 0.1624 0.5586 0.9692 1.394      0.001309 0.007208 0.02033 0.04918 0.1037 0.3247
dfxtp_1   0.01653 0.03809 0.0878 0.2024 0.4665 1.075      0.00937 0.01423 0.03184 0.04459 0.09075 0.1242
========= =============================================== ================================================

5. Direct Run
=============

The direct deck is built like the arc grid deck, with the cell's stimulus variant, the clkinv_2 and two capacitors named cdrive and cnext. Where an arc has several variants, the variants written at the four grid corners around the point are run, and the one with the largest driver delay is compared, because the written delay is that of the slowest variant.

Every point's window is sized from the interpolated set's last corner plus a next-stage allowance of 0.1 ns and 8 ps per fF added. At the end of each window the driver and the clkinv_2 output must be within 5 % of the supply of their final rails. A point that misses this is rerun with a doubled window, at most twice, and then the stage stops. Before each measured edge both outputs must be within 10 % of the supply of their starting rails, otherwise the stage stops at once.

6. Checks Before Any Deck
=========================

The stage reads the ECSM file back from build/ecsm and checks every written set before any waveform is built. A set whose voltages do not rise through (0, 1), whose times do not rise with the voltage on a rising edge, or whose times do not fall with the voltage on a falling edge fails as an order item of its arc, and that arc is not played back. A missing or unreadable ECSM file, a waveform with fewer times than voltages, a missing full-swing figure or receiver table of the clkinv_2 input, a receiver table with a garbled value or unequal lengths, or an arcs file whose grid differs from the ECSM grid stops the stage.

7. Output
=========

The stage writes build/check/CELL.playback.csv, one row per item, with the columns given in the following table. The file is deleted when the stage starts, so a stopped stage leaves none behind.

================ ==================================================================
column           content
================ ==================================================================
item             cell/arc/edge/point for an arrival, cell/arc/edge/order/point for an order check
playback_ps      arrival of the played waveform
direct_ps        arrival of the direct run
error_ps         playback less direct
bound_ps         max(5 % of direct, 2 ps)
lookup_ff        load at which the set was interpolated (C + C1)
driver_error_ps  50 % crossing of the played set less the direct driver delay
pass             1 or 0
================ ==================================================================

The edge is the driver's output edge, and the point is named by the input slew and the added capacitance (order items by the grid slew and load). Order items leave every column but item and pass empty. The driver error is reported only and is not judged.

8. Results
==========

Both cells were run with ``EXALT_WORKERS=1 tclsh exalt.tcl playback CELL`` on the ECSM files that ``tclsh exalt.tcl write CELL`` made and the pins files described in section 2. The results are given in the following table. Runs are transient runs, and the wall time is for one worker with an empty cache.

========= ======== ====== ============================================ ================ ====== ===== ========= ======
arc       compared misses worst item                                   error / bound    runs   decks steps     time
========= ======== ====== ============================================ ================ ====== ===== ========= ======
clkinv_2  72       1      clkinv_2/A_Y/fall/1.394ns/0.001309pF         -8.68 / 7.47 ps  72     2     384,929   42 s
dfxtp_1   72       0      dfxtp_1/CLK_Q/fall/1.075ns/0.00937pF         -7.86 / 18.30 ps 72     2     600,501   111 s
========= ======== ====== ============================================ ================ ====== ===== ========= ======

Every arc costs 36 direct and 36 playback runs in two decks, plus one rerun for each point whose window is doubled. None was needed in these runs. The pins stage adds one receiver deck per cell (19,332 steps for clkinv_2, 37,504 for dfxtp_1).

The same points were also run with the lookup rounds set to zero, which leaves the load at C plus the full-swing figure. The error ranges of both lookups are given in the following table.

========= ==================== ====== ============== ================= =================
cell      lookup               misses worst / bound  fall errors (ps)  rise errors (ps)
========= ==================== ====== ============== ================= =================
clkinv_2  C + full swing       6      1.779          -0.60 to 13.29    -7.30 to 8.22
clkinv_2  C + C1, three rounds 1      1.162          -8.68 to -0.34    -2.27 to 11.39
dfxtp_1   C + full swing       0      0.318          -1.22 to 7.10     -5.91 to 2.72
dfxtp_1   C + C1, three rounds 0      0.429          -7.86 to 0.74     -3.49 to 11.24
========= ==================== ====== ============== ================= =================

9. Remaining Miss
=================

The clkinv_2 miss is given in the following table. The point at 0.9692 ns and the same capacitance passes at 0.998 of its bound.

======================================== =========== ========= ========= ========= ========== ============
item                                     playback    direct    error     bound     lookup     driver error
======================================== =========== ========= ========= ========= ========== ============
clkinv_2/A_Y/fall/1.394ns/0.001309pF     140.74 ps   149.42 ps -8.68 ps  7.47 ps   4.579 fF   -1.43 ps
======================================== =========== ========= ========= ========= ========== ============

With C1 the falling driver edge reaches half supply in the played set within 1.43 ps of the direct run at this point, where the full-swing lookup placed it 18.43 ps late. The arrival is still 8.68 ps early, so the rest of the error lies in the waveform past the threshold. There the real clkinv_2 input draws C2 (5.66 fF at slow slews, 1.7 times C1), and the driver output slows down, while the played set comes from a load of C + C1 throughout. The clkinv_2 output still moves while its input is past half supply, and the more so the slower that input, so the played arrival is early. At 1.309 fF the falling error grows with the driver's input slew, from -1.86 ps at 0.01653 ns to -8.68 ps at 1.394 ns. The miss stands. The bound is not widened and the points are those of section 4.

The second simulation in tests/playback.test shows the lookup without interpolation. At 0.2 ns and 10 fF added, the set is measured at exactly the load of each lookup and played back, and a hand-written two-stage deck gives the reference. The results are given in the following table (``tclsh tests/run.tcl -file playback.test``).

====== ==================== ============= ====================== ======================= ============ ============
edge   lookup               load          driver 50 % on load    driver 50 % on clkinv_2 playback     hand deck
====== ==================== ============= ====================== ======================= ============ ============
fall   C + full swing       14.495 fF     113.06 ps              108.27 ps               180.93 ps    176.69 ps
fall   C + C1, three rounds 13.231 fF     108.12 ps              108.27 ps               174.61 ps    176.69 ps
rise   C + full swing       14.495 fF     131.06 ps              131.39 ps               194.57 ps    193.82 ps
rise   C + C1, three rounds 14.542 fF     131.22 ps              131.39 ps               194.76 ps    193.82 ps
====== ==================== ============= ====================== ======================= ============ ============

The stage's direct deck and the hand-written deck agree to 0.001 ps. With C1 the falling driver crossing is within 0.15 ps of the one on the clkinv_2, and the played arrival moves from 4.24 ps late to 2.08 ps early, which shows the same effect past the threshold at a faster edge.
