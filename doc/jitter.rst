===================
Supply-Noise Jitter
===================

1. Design
=========

The jitter stage predicts the delay sigma of each clock arc under random supply and ground noise from two linear sensitivities, dt/dV and dt/dG, and checks the prediction against one seeded noise transient of the same arc. For independent rails the predicted sigma is sqrt((dt/dV)^2 var(dV) + (dt/dG)^2 var(dG)), as eqs. (6.77) and (6.78) of "Timing Uncertainty in Sigma-Delta Analog-to-Digital Converters", section 6.4.5, give it for the simplified delays of eqs. (6.62) and (6.66). Both sensitivities are taken from ngspice as the slopes of the best linear predictor of the delay over both rails. A clock arc is an arc whose related pin is the input of the cell's clock stage (A to Y for clkinv_2, CLK to Q for the flip-flops, GATE to Q for dlxtp_1, CLK to GCLK for dlclkp_2). The first variant of the arc's stimulus in cells/CELL.tcl is used, so sdfxtp_1 runs with SCE low.

The stage and its sweep write the files in the following table.

=========================== ===================================================
command                     writes
=========================== ===================================================
tclsh exalt.tcl jitter CELL build/jitter/CELL.csv, build/check/CELL.jitter.csv
jitter::lowpass CELL        build/jitter/CELL.lowpass.csv
=========================== ===================================================

The sweep is not a stage and runs outside CI::

    echo 'package require exalt::jitter; jitter::lowpass clkinv_2' | TCLLIBPATH=lib tclsh

The stage exits non-zero when any check of section 5 misses.

2. Operating Point
==================

Each arc is run at one slew and one load. The slew is the midpoint of the kit's slew index nearest 0.1 ns, which is 0.0878 ns (a 0.146 ns ramp) for every clock arc. The load is the midpoint of the kit's load index nearest, on a log scale, to the geometric centre of the arc's load range. The kit spaces its loads evenly on a log scale, so this puts the load in the middle of the characterised range, away from the unloaded and the fully loaded ends. The points of the six cells are given in the following table.

========= ========= ========== =========
cell      arc       slew (ns)  load (fF)
========= ========= ========== =========
clkinv_2  A_Y       0.0878     9.343
dfxtp_1   CLK_Q     0.0878     6.218
dfrtp_4   CLK_Q     0.0878     10.88
sdfxtp_1  CLK_Q     0.0878     6.234
dlxtp_1   GATE_Q    0.0878     6.186
dlclkp_2  CLK_GCLK  0.0878     8.178
========= ========= ========== =========

3. Sensitivities
================

static_shift.sp runs nine points in one deck with alterparam, one for each pair of rail shifts (dV, dG) on a 3 by 3 grid. The supply source drives VPWR and VPB and the ground source drives VGND and VNB. The inputs are driven from node 0, so a ground shift reaches the cell only through its rails, as in figure 6.9 (b). Delay is measured from the input's 0.9 V crossing to the output's 0.9 V crossing, both against node 0, and every point echoes the rail voltages that it ran with.

The grid is a three-point rule per rail whose nodes and weights match the second and fourth moments of the truncated rail noise of section 4. With sigma0 = 0.1 Vdd / 3 and kappa the ratio of the fourth to the second moment of a Gaussian truncated at 3 sigma0 (kappa = 2.753), the nodes are 0 and ±h with h = sigma0 sqrt(kappa). Each outer node carries the weight w = var / (2 h^2), where var is the truncated variance, and the centre carries 1 - 2w. The values at 1.8 V are given in the following table.

================== ==========
quantity           value
================== ==========
node h             0.0996 V
outer weight w     0.177
centre weight      0.647
================== ==========

Each slope is a central difference at the outer nodes of its own rail, weighted over the three nodes g_j of the other rail::

    dt/dV = sum_j w_j (t(+h, g_j) - t(-h, g_j)) / 2h

dt/dG follows with the rails exchanged. The slope of the best linear predictor is E[dV t] / var(dV), and this rule gives it exactly for any delay that is cubic in each rail, cross terms included. A central difference at zero shift gives only the local slope, which the bend of the sequential cells' delay over ±0.1 Vdd moves away from the predictor's slope (Design Review, findings 21 and 24).

Each point also records when the output reaches 95 % (rise) or 5 % (fall) of the way between its shifted rails. When that crossing is missing, the deck is rerun with a doubled window, at most twice. The window of the noise run is 1.5 times the slowest of these settling times, and at least 0.15 ns.

4. Noise Run
============

noise.sp is one transient of the arc's stimulus repeated 200 times, so every output edge is sampled 200 times. This takes 200 input cycles for clkinv_2 and dlclkp_2, and 400 clock cycles for the flip-flops and the latch, whose output moves once per cycle. A fast side change that leaves a pin at its level is dropped from the repeats.

Every measured edge has its own pair of rail shifts (dV, dG). The pair is stepped in over 20 ps, one window before the input ramp starts, and is held until the output has settled, so each sample is a static shift. The pairs are drawn in Tcl from a Gaussian of sigma 0.1 Vdd / 3 (0.06 V), truncated at 0.1 Vdd (0.18 V) in magnitude: ``srand(1)``, Box-Muller, rejection beyond the truncation, supply and ground drawn alternately from the one stream and rounded to 1 uV. The truncated sigma is 0.98658 times 0.06 V, or 0.05919 V, and this population variance is used in the prediction. Every sample echoes both rail voltages at its input ramp, and the pool rejects the run when any echo differs from the drawn pair.

5. Checks
=========

Each output edge of each clock arc is judged by the checks in the following table. Each is an accuracy gate and is written to build/check/CELL.jitter.csv.

============== ==================================================================================
check          passes when
============== ==================================================================================
samples        at least 200 delays, all numeric
sigma          the prediction lies in [s sqrt(199 / chi2(0.975, 199)), s sqrt(199 / chi2(0.025, 199))]
residual       rms of (t_i - mean t) - (p_i - mean p) is at most 20 % of s
============== ==================================================================================

Here s is the sample sigma of the 200 delays and p_i = (dt/dV) dV_i + (dt/dG) dG_i. The mean of p is removed because the simulated deviation is taken from the sample mean. The residual check sees the sign of each sensitivity, which the sigma check cannot. For n = 200 the interval runs from 0.9107 s to 1.1089 s. The chi-square quantile is found by bisection on the regularised incomplete gamma function. build/jitter/CELL.csv also gives the least-squares slopes of the 200 delays on the drawn rail shifts, as a second estimate of both sensitivities from the noise run itself.

6. Results
==========

Every cell was run with ``tclsh exalt.tcl jitter CELL``, and the results are given in the following table from build/jitter/CELL.csv. The CI sample run (``make test``) rebuilt clkinv_2 and dfxtp_1 from ngspice with the same code and printed the same predicted and sampled sigmas, intervals and residuals. Delays and sigmas are in ps and sensitivities in ps/V. The fitted slopes are the least-squares slopes of section 5.

========= ======== ==== ====== ======= ====== ========= ========= ========= ======= ================ ========
cell      arc      edge delay  dt/dV   dt/dG  fit dt/dV fit dt/dG predicted sampled interval         residual
========= ======== ==== ====== ======= ====== ========= ========= ========= ======= ================ ========
clkinv_2  A_Y      fall 65.01  30.61   87.67  30.72     87.77     5.497     5.695   5.187 to 6.316   1.05 %
clkinv_2  A_Y      rise 70.92  -90.91  -26.07 -91.02    -25.93    5.598     5.980   5.446 to 6.631   2.20 %
dfxtp_1   CLK_Q    rise 240.50 -236.25 254.21 -244.67   259.00    20.543    21.788  19.841 to 24.161 16.20 %
dfxtp_1   CLK_Q    fall 203.53 -121.22 232.50 -116.28   225.93    15.521    14.554  13.254 to 16.139 11.57 %
dfrtp_4   CLK_Q    rise 288.04 -220.70 284.50 -229.10   289.38    21.314    22.385  20.385 to 24.823 14.96 %
dfrtp_4   CLK_Q    fall 351.64 -290.07 423.29 -278.59   408.23    30.375    28.902  26.320 to 32.050 13.74 %
sdfxtp_1  CLK_Q    rise 240.41 -236.02 253.87 -244.43   258.66    20.519    21.762  19.818 to 24.133 16.20 %
sdfxtp_1  CLK_Q    fall 203.64 -121.29 232.59 -116.35   226.02    15.527    14.560  13.259 to 16.146 11.57 %
dlxtp_1   GATE_Q   rise 255.55 -261.15 278.81 -271.67   285.61    22.613    24.134  21.978 to 26.763 16.86 %
dlxtp_1   GATE_Q   fall 198.14 -118.59 229.81 -113.87   223.57    15.308    14.358  13.075 to 15.922 11.29 %
dlclkp_2  CLK_GCLK rise 140.92 -99.52  138.48 -103.04   139.88    10.095    10.496  9.559 to 11.640  13.79 %
dlclkp_2  CLK_GCLK fall 150.76 -127.90 13.76  -127.42   12.61     7.615     8.199   7.467 to 9.092   7.74 %
========= ======== ==== ====== ======= ====== ========= ========= ========= ======= ================ ========

Every edge of the six cells passes both checks. On clkinv_2 the fitted slopes agree with the static ones within 0.6 %, and the residual is 1 % to 2 % of s. On the flip-flops and the latch the fitted slopes differ from the static ones by up to 4.1 %, and the residuals of 11 % to 17 % show how much of the delay variation the linear predictor leaves out. The sampled sigma of their rising edges lies 5 % to 7 % above the prediction, and that of their falling edges 5 % to 6 % below it. The narrowest margins are those of dlclkp_2 fall (2.0 % above the lower end of its interval), clkinv_2 rise (2.8 %) and dlxtp_1 rise (2.9 %).

7. Closed-Form Prediction
=========================

When build/fit/CELL.tcl exists, the stage also evaluates ``model::sensitivity CELL EDGE SLEW`` at the jitter slew and reports the resulting sigma in the closed_form_ps column. It is not judged. The model describes the clock stage at the load of the fit run, which is one clkinv_2 input and not the load of section 2. For the sequential cells the stage output is an internal node that the noise run does not sample, so the column reads "not run". For clkinv_2 the closed form gives 1.350 ps (fall) and 1.114 ps (rise) in the full build at git 86c0d96, against the 5.7 ps and 6.0 ps sampled at 9.343 fF.

8. Noise Step Sweep
===================

jitter::lowpass repeats the noise run of clkinv_2 with rail noise that takes a new value from the same truncated Gaussian every step time and moves in straight lines between values, independent of the edges, as in section 6.5. Each sample is compared with the quasi-static prediction p_i from the rail values at its input's 50 % crossing.

The sweep has not been rerun since the sensitivities changed. build/jitter/clkinv_2.lowpass.csv was made at git revision e2c958b with local changes, when dt/dV and dt/dG came from a ±0.01 Vdd central difference on one rail at a time, and its static column (5.501 ps fall, 5.583 ps rise) differs from the 5.497 ps and 5.598 ps of section 6. The ratios and residuals of that run are given in the following table, with 200 samples per edge at each step time. They are results of the earlier code and not of the present rule.

=========== ============== ============== ============== ==============
step time   fall s / s(p)  rise s / s(p)  fall residual  rise residual
=========== ============== ============== ============== ==============
10 ps       0.624          0.591          169.7 %        196.8 %
30 ps       0.835          0.730          140.6 %        140.5 %
100 ps      1.129          1.010          67.8 %         58.5 %
300 ps      1.021          0.970          32.5 %         24.4 %
1 ns        0.988          1.010          9.5 %          7.3 %
3 ns        1.000          1.003          3.4 %          3.5 %
10 ns       1.001          1.004          1.2 %          2.2 %
=========== ============== ============== ============== ==============

In that run, noise that changes within the transition (10 ps and 30 ps against a 0.146 ns ramp and a 65 ps to 71 ps delay) is averaged by the gate, and the sampled sigma falls to 0.59 to 0.84 of the quasi-static value. From 1 ns on, the samples follow the static sensitivities within 10 %. The noise between breakpoints is interpolated, so its variance at an edge is below that of the breakpoints, and s(p) lies between 4.4 ps and 5.3 ps rather than at the static value. At 3 ns and 10 ns neighbouring edges see correlated noise, so those rows rest on fewer independent samples than 200.

9. Fault
========

tests/faults/dv_sign_flipped.patch flips the sign of dt/dV after the weighted central differences. signoff's dv_sign_flipped fault applies it to a copy and runs ``tclsh exalt.tcl jitter clkinv_2`` there, and tests/jitter.test case jitter-8.2 does the same. In the last signoff run (build/signoff/exalt/faults/dv_sign_flipped/command.log) the stage failed on the residual check of clkinv_2/A_Y with 69.38 % (fall) and 194.41 % (rise), while the predicted sigmas stayed at 5.497 ps and 5.598 ps. The unpatched copy of the same run passed with 1.1 % and 2.2 %. For a flipped sign the residual share is close to 2 abs(dt/dV) / sqrt((dt/dV)^2 + (dt/dG)^2), which gives 66 % and 192 % from the sensitivities of section 6.

10. Cost
========

The transient steps that the pool planned for each cell are given in the following table, as the stage printed them. The first deck holds the nine static points, and the noise deck holds the 200 samples of each output edge. Wall times were not recorded for these runs.

========= ============ ============ ====================
cell      static deck  noise deck   noise window (ns)
========= ============ ============ ====================
clkinv_2  30,515       313,380      0.308
dfxtp_1   48,757       983,135      0.727
dfrtp_4   54,014       1,084,477    0.854
sdfxtp_1  48,776       983,213      0.727
dlxtp_1   48,721       1,009,710    0.760
dlclkp_2  29,462       456,194      0.487
========= ============ ============ ====================
