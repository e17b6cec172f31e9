===================
Supply-Noise Jitter
===================

1. Design
=========

The jitter stage predicts the delay sigma of each clock arc under random supply and ground noise from two linear sensitivities, dt/dV and dt/dG, and checks the prediction against one seeded noise transient of the same arc. For independent rails the predicted sigma is sqrt((dt/dV)^2 var(dV) + (dt/dG)^2 var(dG)), as eqs. (6.77) and (6.78) of "Timing Uncertainty in Sigma-Delta Analog-to-Digital Converters", section 6.4.5, give it for the simplified delays of eqs. (6.62) and (6.66). Both sensitivities are taken from ngspice. A clock arc is an arc whose related pin is the input of the cell's clock stage (A to Y for clkinv_2, CLK to Q for the flip-flops, GATE to Q for dlxtp_1, CLK to GCLK for dlclkp_2). The first variant of the arc's stimulus in cells/CELL.tcl is used, so sdfxtp_1 runs with SCE low.

The stage and its sweep write the files in the following table.

=========================== ===================================================
command                     writes
=========================== ===================================================
tclsh exalt.tcl jitter CELL build/jitter/CELL.csv, build/check/CELL.jitter.csv
jitter::lowpass CELL        build/jitter/CELL.lowpass.csv
=========================== ===================================================

The sweep is not a stage and runs outside CI::

    echo 'package require exalt::jitter; jitter::lowpass clkinv_2' | TCLLIBPATH=lib tclsh

All figures below were made with ``EXALT_WORKERS=1``. The stage exits non-zero when any check of section 5 misses.

2. Operating Point
==================

Each arc is run at one slew and one load. The slew is the midpoint of the kit's slew index nearest 0.1 ns, which is 0.0878 ns (a 0.146 ns ramp) for every clock arc. The load is the midpoint of the kit's load index nearest, on a log scale, to the geometric centre of the arc's load range. Because the kit spaces its loads evenly on a log scale, this puts the load in the middle of the range that the kit characterises, away from the unloaded and the fully loaded ends. The points of the CI sample are given in the following table.

========= ======== ========== =========
cell      arc      slew (ns)  load (fF)
========= ======== ========== =========
clkinv_2  A_Y      0.0878     9.343
dfxtp_1   CLK_Q    0.0878     6.218
========= ======== ========== =========

3. Sensitivities
================

static_shift.sp runs five points in one deck with alterparam: nominal, supply up and down by a step h, and ground up and down by the same step. The supply source drives VPWR and VPB and the ground source drives VGND and VNB. The inputs are driven from node 0, so a ground shift reaches the cell only through its rails, as in figure 6.9 (b). Delay is measured from the input's 0.9 V crossing to the output's 0.9 V crossing, both against node 0, and every point echoes the rail voltages that it ran with. The sensitivities are the central differences

    dt/dV = (t(+h) - t(-h)) / 2h

and the same for dt/dG. The step is h = sqrt(3) sigma, where sigma is the truncated rail noise sigma of section 4 (0.1025 V at 1.8 V). For a Gaussian shift the slope of the best linear predictor of the delay is the mean of the local slope over the noise, and a central difference with this step gives that mean up to fifth-order terms. A small step gives only the slope at zero shift, which the delay's bend over ±0.1 Vdd moves away from the mean slope.

Each point also records when the output reaches 95 % (rise) or 5 % (fall) of the way between its shifted rails. When that crossing is missing, the deck is rerun with a doubled window, at most twice. The window of the noise run is 1.5 times the slowest of these settling times, and at least 0.15 ns.

4. Noise Run
============

noise.sp is one transient of the arc's stimulus repeated 200 times, so every output edge is sampled 200 times. This takes 200 input cycles for clkinv_2 and dlclkp_2, and 400 clock cycles for the flip-flops and the latch, whose output moves once per cycle. A fast side change that leaves a pin at its level is dropped from the repeats.

Every measured edge has its own pair of rail shifts (dV, dG). The pair is stepped in over 20 ps, one window before the input ramp starts, and is held until the output has settled, so each sample is a static shift. The pairs are drawn in Tcl from a Gaussian of sigma 0.1 Vdd / 3 (0.06 V), truncated at 0.1 Vdd (0.18 V) in magnitude: ``srand(1)``, Box-Muller, rejection beyond the truncation, supply and ground drawn alternately from the one stream and rounded to 1 uV. The truncated sigma is 0.98658 times 0.06 V, or 0.05920 V, and this population variance is used in the prediction. Every sample echoes both rail voltages at its input ramp, and the pool rejects the run when any echo differs from the drawn pair.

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

The results of ``tclsh exalt.tcl jitter clkinv_2`` and ``tclsh exalt.tcl jitter dfxtp_1`` are given in the following table. Delays and sigmas are in ps and sensitivities in ps/V. The fitted slopes are the least-squares slopes of section 5.

======== ===== ==== ====== ======= ====== ========= ========= ========= ======= ================ ========
cell     arc   edge delay  dt/dV   dt/dG  fit dt/dV fit dt/dG predicted sampled interval         residual
======== ===== ==== ====== ======= ====== ========= ========= ========= ======= ================ ========
clkinv_2 A_Y   fall 65.01  30.44   87.81  30.72     87.77     5.501     5.696   5.187 to 6.316   1.09 %
clkinv_2 A_Y   rise 70.92  -90.76  -25.61 -91.02    -25.93    5.583     5.980   5.446 to 6.631   2.22 %
dfxtp_1  CLK_Q rise 240.50 -226.51 245.29 -244.69   259.02    19.764    21.789  19.843 to 24.163 17.20 %
dfxtp_1  CLK_Q fall 203.53 -116.79 227.65 -116.28   225.93    15.146    14.554  13.254 to 16.139 11.11 %
======== ===== ==== ====== ======= ====== ========= ========= ========= ======= ================ ========

Both clkinv_2 edges pass both checks, and the fitted slopes agree with the central differences within 1.3 %. The dfxtp_1 fall edge passes both checks.

The dfxtp_1 CLK to Q rise edge misses the sigma check. Its prediction of 19.764 ps lies 0.4 % below the interval. Over the noise range the slopes fitted to the samples are 8 % (supply) and 6 % (ground) steeper than the 0.018 V central differences, and the residual is 17.2 % of s against 2.2 % for clkinv_2. A linear sensitivity does not carry this curvature of the flip-flop's delay when both rails move by up to 10 %. The stage fails for dfxtp_1 until the prediction or the method changes.

7. Closed-Form Prediction
=========================

When build/fit/CELL.tcl exists, the stage also evaluates ``model::sensitivity CELL EDGE SLEW`` at the jitter slew and reports the resulting sigma in the closed_form_ps column. It is not judged. The model describes the clock stage at the load of the fit run, which is one clkinv_2 input and not the load of section 2. For the sequential cells the stage output is an internal node that the noise run does not sample, so the column reads "not run". For clkinv_2 the closed form gives 1.341 ps (fall) and 1.011 ps (rise), against the 5.5 ps to 6.0 ps sampled at 9.343 fF.

8. Noise Step Sweep
===================

jitter::lowpass repeats the noise run of clkinv_2 with rail noise that takes a new value from the same truncated Gaussian every step time and moves in straight lines between values, independent of the edges, as in section 6.5. Each sample is compared with the quasi-static prediction p_i from the rail values at its input's 50 % crossing. The results are given in the following table, with 200 samples per edge at each step time.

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

Noise that changes within the transition (10 ps and 30 ps against a 0.146 ns ramp and a 65 ps to 71 ps delay) is averaged by the gate, and the sampled sigma falls to 0.59 to 0.84 of the quasi-static value. From 1 ns on, the samples follow the static sensitivities within 10 %. Because the noise between breakpoints is interpolated, its variance at an edge is below that of the breakpoints, so s(p) lies between 4.4 ps and 5.3 ps rather than at the static 5.5 ps. At 3 ns and 10 ns neighbouring edges see correlated noise, so those rows rest on fewer independent samples than 200.

9. Fault
========

tests/faults/dv_sign_flipped.patch flips the sign of dt/dV after the central difference. Applied to a copy, ``tclsh exalt.tcl jitter clkinv_2`` fails on the residual check of clkinv_2/A_Y with 69.18 % (fall) and 194.26 % (rise), while the predicted sigmas are unchanged. Without the patch the same copy passes. For a flipped sign the residual share is 2 abs(dt/dV) / sqrt((dt/dV)^2 + (dt/dG)^2), or 66 % and 192 % from the sensitivities of section 6. tests/jitter.test runs this case.

10. Cost
========

The measured costs with one worker and an empty cache are given in the following table. The step counts are the transient steps that the pool plans.

====================================== ============ ============
run                                    steps        wall time
====================================== ============ ============
clkinv_2 stage (static and noise)      321,726      34.7 s
dfxtp_1 stage (static and noise)       925,745      180.5 s
clkinv_2 sweep, seven noise decks      2,133,537    280.6 s
====================================== ============ ============

With both decks cached, the stage takes 1.6 s for clkinv_2 and 1.9 s for dfxtp_1.
