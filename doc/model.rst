=======================================
Alpha-Power Fit and Clock Stage Models
=======================================

1. Design
=========

Each cell's clock stage is treated as the inverter of "Timing Uncertainty in Sigma-Delta Analog-to-Digital Converters", sections 6.2.1 to 6.4.5. The fit stage sweeps the stage's pull-down and pull-up networks in ngspice, fits the alpha-power law of eqs. (6.9) to (6.21) to each network and samples the capacitances of figure 6.4 along a switching transient of the whole cell. The model stage evaluates the three-region closed form, the simplified delay with supply and ground terms and a numerical solution of eq. (6.22), compares them with ngspice at the stage output, and computes the size of every term that the dissertation neglects. Neither model is written into the Liberty library.

The two stages and their files are given in the following table.

=========================== ==================================================================
command                     writes
=========================== ==================================================================
tclsh exalt.tcl fit CELL    build/fit/CELL.tcl, build/check/CELL.fit.csv
tclsh exalt.tcl model CELL  build/model/CELL.csv, CELL.tcl, CELL.terms.tcl and terms.csv
=========================== ==================================================================

All figures below were made by these two commands on each cell, in the order clkinv_2, dfxtp_1, dfrtp_4, sdfxtp_1, dlxtp_1, dlclkp_2, and are read from the files in the table.

2. Clock Stage
==============

The stage of each cell is named in its description (cells/CELL.tcl). Its networks are found in the kit netlist as the paths from the stage output to the rail through devices of one type, where each path holds exactly one device gated by the stage input. Every finger is kept at its own W and L (0.15 um throughout). The networks found are given in the following table.

========= ============ ========== =========================== ==========================
cell      output node  kind       pull-down (nfet_01v8)       pull-up (pfet_01v8_hvt)
========= ============ ========== =========================== ==========================
clkinv_2  Y            inverter   X3, X4: 2 x 0.42 um         X0, X1, X2: 3 x 1.0 um
dfxtp_1   a_27_47#     inverter   X18: 0.42 um                X19: 0.64 um
dfrtp_4   a_27_47#     inverter   X22: 0.42 um                X24: 0.64 um
sdfxtp_1  a_27_47#     inverter   X19: 0.42 um                X1: 0.64 um
dlxtp_1   a_27_47#     inverter   X12: 0.42 um                X13: 0.64 um
dlclkp_2  a_957_369#   nand2      X19 over X21: 0.42 um each  X1: 0.64 um
========= ============ ========== =========================== ==========================

The NAND2 pull-down is the series pair, with the gate of X19 held high as section 6.2.2 describes. The off PMOS X13 of dlclkp_2 is not part of its pull-up but loads the output.

In the transient benches the stage input is driven by the library ramp and every other pin sits at the initial level of the first arc that the stage input drives. The sequential cells are probed at their internal clock net, which carries the netlist's own gates. The output of clkinv_2 drives one clkinv_2, as in figure 6.9 (b).

3. Fit
======

iv_sweep.sp holds both networks of one cell and runs the sweeps in the following table on a 0.025 V grid. The PMOS network is driven as the mirror about the supply. Every point echoes the width of each finger from the MOSFET inside the kit model and the held source voltage, and the pool rejects a deck whose echo differs.

========= ================== ======================================
sweep     swept              held
========= ================== ======================================
gate      VGS, 0 to Vdd      VDS = Vdd
half      VGS, 0 to Vdd      VDS = Vdd / 2
drain     VDS, 0 to Vdd      VGS = Vdd
reverse   operating point    VGD = Vdd, VSD = VDr
========= ================== ======================================

VT and alpha are fitted by least squares on ln ID = ln K + alpha ln(VGS - VT) over the 0.05 V fitting steps from the first step at or above VT + 0.1 V up to Vdd. Because the range moves with VT, the fit starts from the tangent at the largest transconductance and is repeated until the set of points stops changing, at most 20 times. For one set of points VT is found by a 400-point scan and 120 golden-section steps. The fixed point is not unique. Started from 0.5 V instead of the tangent, the same clkinv_2 sweep data settle at VT = 0.746 V and alpha = 1.885 for the PMOS, and at VT = 0.742 V and alpha = 1.210 for the NMOS.

Ks follows eq. (6.12) with the SPICE current ID0 at VGS = VDS = Vdd. VD0 is chosen, as section 6.2.1 does, so that the law's mean current over VDS from 0 to Vdd equals the SPICE mean, which gives VD0 = 2 Vdd (1 - mean / ID0). Kt and Kr follow eqs. (6.11) and (6.13). VDr is 0.327 V, the same share of the supply as the 0.6 V of table 6.3 at 3.3 V.

The fitted parameters are given in the following table. VT is signed as in the dissertation.

========= ===== ======= ====== ======== ======== ======== ======= =========
cell      net   VT (V)  alpha  Ks (A)   Kt (A)   Kr (A)   VD0 (V) ID0 (uA)
========= ===== ======= ====== ======== ======== ======== ======= =========
clkinv_2  n     0.762   1.155  3.552e-4 4.759e-4 7.321e-4 0.763   370.7
clkinv_2  p     -0.810  1.619  4.076e-4 4.052e-4 6.246e-4 0.998   401.2
dfxtp_1   n     0.762   1.155  1.776e-4 2.379e-4 3.660e-4 0.763   185.4
dfxtp_1   p     -0.766  1.750  8.039e-5 8.393e-5 1.258e-4 0.986   85.2
dlclkp_2  n     1.339   0.167  1.238e-4 1.477e-4 2.224e-4 0.786   108.8
========= ===== ======= ====== ======== ======== ======== ======= =========

dfrtp_4, sdfxtp_1 and dlxtp_1 have the same clock inverter as dfxtp_1 and give the same numbers, and the pull-up of dlclkp_2 is the same 0.64 um PMOS.

4. Fit Bound
============

The law is judged at held-out bias points, with VGS at the midpoints between fitting steps and VDS at Vdd and at Vdd / 2. A point is gated when the law puts it in saturation (VDS at or above V'D0 of eqs. (6.20) and (6.21)), and it must lie within 5 % of the SPICE current. Every point is listed in build/check/CELL.fit.csv.

The results are given in the following table. The worst error is taken over the gated points.

========= ================================ ==================================
cell      VDS = Vdd: gated, misses, worst  VDS = Vdd / 2: gated, misses, worst
========= ================================ ==================================
clkinv_2  35, 6, -6.08 % (p, 1.425 V)      33, 33, +45.46 % (p, 0.975 V)
dfxtp_1   36, 8, -7.29 % (p, 1.375 V)      34, 34, +39.27 % (n, 0.925 V)
dfrtp_4   36, 8, -7.29 % (p, 1.375 V)      34, 34, +39.27 % (n, 0.925 V)
sdfxtp_1  36, 8, -7.29 % (p, 1.375 V)      34, 34, +39.27 % (n, 0.925 V)
dlxtp_1   36, 8, -7.29 % (p, 1.375 V)      34, 34, +39.27 % (n, 0.925 V)
dlclkp_2  25, 8, -7.29 % (p, 1.375 V)      23, 23, +36.95 % (p, 0.925 V)
========= ================================ ==================================

The fit misses its bound on every cell. Two causes are measured:

- At VDS = Vdd the NMOS holds 2 %, but one alpha does not follow the pfet_01v8_hvt, whose current is 5 % to 7.3 % low between 1.2 V and 1.6 V once Ks is pinned to ID0 by eq. (6.12).
- Eq. (6.9) has no channel-length modulation and no drain-induced barrier lowering. In SPICE the clkinv_2 current at VGS = Vdd drops from 370.7 uA to 329.1 uA (n) and from 401.2 uA to 327.7 uA (p) between VDS = Vdd and Vdd / 2, so the law is 12.5 % to 45.5 % high at every gated clkinv_2 point at Vdd / 2.

Because neither cause can be removed within the dissertation's law, the misses stand on signoff/pending with their worst error (Design Review, findings 18 and 23). The points at VDS = Vdd / 2 are listed by cell and network. The p points at VDS = Vdd are listed one by one for clkinv_2 (VGS 1.275 V to 1.525 V) and by their VGS range (1.225 V to 1.575 V) for the other cells. The stage writes its files and exits non-zero only when a gated point misses that no pending row lists, so the n network at VDS = Vdd and every p point at VDS = Vdd outside those rows still guard the fit. With the rows in place the fit stage of every cell ends without an error and prints its count of listed misses (39 of 70 for clkinv_2, 42 of 72 for the four cells with the shared clock inverter and 31 of 50 for dlclkp_2).

The NAND2 pull-down of dlclkp_2 is limited by its upper device at high VGS, so its current flattens and the fit range runs up to VT = 1.339 V with alpha = 0.167. That fit is not physical.

The fault tests/faults/alpha_exchanged.patch exchanges the two alphas before the constants. signoff's alpha_exchanged fault applies it to a copy and runs ``tclsh exalt.tcl fit clkinv_2`` there, and tests/fit.test case fit-7.2 does the same. In the last signoff run (build/signoff/exalt/faults/alpha_exchanged/command.log) the patched fit reported a worst held-out error of 233.82 % (p at VGS 0.975 V and VDS 0.9 V) and stopped on 23 points that no pending row lists, 16 of the n network and 7 of the p network at VDS = Vdd. The unpatched copy of the same run ended with its 39 listed misses.

5. Capacitances
===============

bias_caps.sp drives the stage input up and then down with the kit's smallest slew index (0.01 ns, a 16.7 ps ramp, as steep as the dissertation's inputs) and samples the device capacitances at ten evenly spaced times in each region of section 6.4. Region 1 ends when the switching device turns on (eq. (6.23) with the fitted VT), region 2 at the end of the ramp and region 3 at the output's half-supply crossing. The stage fails when that crossing lies inside the ramp, since region 3 then does not exist.

The capacitances are the output node's charge derivatives from the BSIM4 operating point, sorted as in the following table. Ct is their sum. Because the intrinsic transcapacitances are not reciprocal, CDBn or CDBp can be negative while its device is saturated.

=========== =================================================================
quantity    terms on the stage output
=========== =================================================================
CM          -cdg + cgdo (or -csg + cgso) of devices gated by the stage input
CDBn, CDBp  the rest of cdd + capbd + cgdo (or the source terms) of devices with a drain or source on the output
CL1, CL2    cgg + cgso + cgdo + cgbo of PMOS (CL1) or NMOS (CL2) devices gated by the output
=========== =================================================================

The region 3 values, Ct of each region and the stage delay of the same run are given in the following table, capacitances in fF. The edge is the output edge, so fall is the dissertation's LH transition.

========= ===== ===== ===== ===== ===== ===== ============== ==========
cell      edge  CM    CDBn  CDBp  CL1   CL2   Ct (1, 2, 3)   tpd (ps)
========= ===== ===== ===== ===== ===== ===== ============== ==========
clkinv_2  fall  0.73  0.02  0.60  2.04  1.25  6.02 5.08 4.64 20.89
clkinv_2  rise  1.56  0.15  -0.07 3.86  0.82  6.31 6.53 6.31 21.72
dfxtp_1   fall  0.27  -0.06 0.13  1.03  1.16  2.85 2.48 2.53 20.12
dfxtp_1   rise  0.36  0.07  -0.11 1.58  1.08  3.21 3.02 2.98 44.37
dfrtp_4   fall  0.27  -0.06 0.13  0.96  1.43  3.13 2.75 2.73 21.22
dfrtp_4   rise  0.36  0.07  -0.11 1.58  1.07  3.21 3.02 2.98 44.39
sdfxtp_1  fall  0.27  -0.06 0.13  1.03  1.16  2.85 2.48 2.53 20.14
sdfxtp_1  rise  0.36  0.07  -0.11 1.58  1.08  3.21 3.02 2.98 44.36
dlxtp_1   fall  0.27  -0.06 0.13  0.74  0.89  2.33 1.95 1.97 17.18
dlxtp_1   rise  0.36  0.08  -0.11 1.07  0.78  2.49 2.32 2.18 35.10
dlclkp_2  fall  0.05  0.15  0.31  1.35  1.94  4.03 3.73 3.81 47.96
dlclkp_2  rise  0.25  0.42  0.04  2.59  1.29  4.59 4.61 4.60 71.60
========= ===== ===== ===== ===== ===== ===== ============== ==========

6. Models
=========

The closed form follows eqs. (6.23), (6.26), (6.35) to (6.44) and (6.47) to (6.49) for both edges and is evaluated as a waveform of three straight pieces. Its delay is the half-supply crossing less tau / 2, which equals eqs. (6.51) and (6.52) when the crossing lies in region 3, and its slew is taken between the 20 % and 80 % crossings. Two readings of the printed text were needed:

- The HL factor k2p of eq. (6.36) is negative. It is used as eqs. (6.39), (6.42) and (6.44) use it, where -k2p is the pull-up. Eq. (6.34) as printed adds k2p.
- Term (1) of eq. (6.59) is printed as (Vdd / tau)(1/2 + cm2)(tau - tn). The form that agrees with eqs. (6.51) and (6.61) is Vdd / 2 + cm2 Vdd (tau - tn) / tau, and that form is used.

The simplified delay follows eqs. (6.62) to (6.68). model::sensitivity CELL EDGE ?SLEW? returns its dt/dV and dt/dG in s/V, by default at the capacitance slew.

The numerical model integrates eq. (6.22) with static rails by fourth-order Runge-Kutta in 2,000 fixed steps from 0 to tau + 4 Vdd Ct3 / Isat. It uses the full laws of eqs. (6.9) and (6.10), with their triode, saturation and reverse regions, so all five regions of section 6.4 occur where the voltages put them. The capacitances of region 1 apply until the switching device turns on, those of region 2 until the ramp ends, and those of region 3 after it.

stage_transient.sp runs the whole cell at the midpoints of the kit's slew index for the stage input's first arc (16.5, 38.1, 87.8, 202.4, 466.5 and 1075.4 ps), and measures the stage output's delay from the input's 50 % crossing and its 20 % to 80 % slew. These errors are reported and gate nothing. They are given in the following table, as the error of each model against ngspice.

========= ============================= ============================= ================================
cell      closed-form delay at 16.5 ps  numerical delay, all slews    numerical slew, all slews
========= ============================= ============================= ================================
clkinv_2  +12.5 % fall, +18.9 % rise    -1.8 % to +11.4 %             -37.1 % to +7.7 %
dfxtp_1   +2.4 % fall, +4.5 % rise      -7.3 % to +0.8 %              -34.3 % to -2.7 %
dfrtp_4   +2.2 % fall, +4.4 % rise      -5.65 % to +0.8 %             -30.3 % to -2.7 %
sdfxtp_1  +2.3 % fall, +4.5 % rise      -7.3 % to +0.8 %              -34.3 % to -2.6 %
dlxtp_1   +3.8 % fall, +7.2 % rise      -5.9 % to +3.2 %              -36.5 % to -4.45 %
dlclkp_2  -13.3 % fall, -17.6 % rise    -18.8 % to +225.8 %           -70.6 % to -8.55 %
========= ============================= ============================= ================================

The numerical model holds 11.4 % of ngspice in delay on the five inverter stages at every slew, even though the fit misses its bound. Its slew is up to 37 % fast at the slowest input, where the output moves during the ramp. The closed form is usable only at the steep end. From 87.8 ps on, the output of most stages crosses half supply during the ramp (region 2), where k2 tau reaches 82 and the linearised solution fails, so its delay errors grow to -342 % and its delays turn negative. The dlclkp_2 errors follow from its failed NAND2 fit.

7. Term Sizes
=============

build/model/terms.csv gives every term that the dissertation neglects, for each cell, output edge and held-out slew, as a share of term (1) of eq. (6.61) or (6.65), with dV and dG at their limit of 0.1 Vdd in size. The coupling terms of eq. (6.22) are taken as the voltage that a full noise step couples onto the output through (CL1 + CDBp) / Ct or (CL2 + CDBn) / Ct, in the worst region. k2 tau is given as it stands. Eq. (6.59) is written for LH only, and the rise edge uses its mirror with n and p exchanged. In every cell V2 of eq. (6.58) is below zero, because the alpha-power VT of the opposite device lies near Vdd / 2. Term (3) of eq. (6.59) is therefore zero, and term (4), whose expansion about V2 is then undefined, is taken as the exact change of k2 over the noise range.

The ranges over the six cells are given in the following table, in percent.

============================ ====================== ============ ============
term                         dissertation, 0.35 um  16.5 ps      1075.4 ps
============================ ====================== ============ ============
eq. (6.22), dV coupling      neglected, no figure   6.2 to 11.4  6.2 to 11.4
eq. (6.22), dG coupling      neglected, no figure   2.0 to 10.9  2.0 to 10.9
k2 tau, eq. (6.40)           much less than 1       0 to 127     0 to 8240
eq. (6.59), term (2)         below 0.5              1.3 to 12.3  86 to 798
eq. (6.59), term (3)         below 1                0            0
eq. (6.59), term (4)         below 0.3              0 to 14.7    0 to 954
eq. (6.61), term (2)         much less than (1)     2.4 to 10.9  2.4 to 10.9
eq. (6.61), term (3)         below 1                6.4 to 9.3   416 to 607
eq. (6.65), term (2)         much less than (1)     1.4 to 6.3   1.4 to 6.3
eq. (6.65), term (3)         insignificant          1.5 to 4.1   99 to 265
============================ ====================== ============ ============

At the steepest slew every neglected term except term (3) of eq. (6.59) exceeds its 0.35 um share in at least one cell. At the slowest slew the terms that grow with tau are 86 % to 8240 % of term (1). The zeros of k2 tau and term (4) come from dlclkp_2, whose NAND2 fit leaves the opposite device off at every noise corner.

8. Sensitivities
================

The sensitivities of the simplified delay at the capacitance slew (0.01 ns) are given in the following table, in ps/V, as ``model::sensitivity CELL EDGE`` returns them. The jitter stage checks them against ngspice.

========= ============ ============ ============ ============
cell      fall dt/dV   fall dt/dG   rise dt/dV   rise dt/dG
========= ============ ============ ============ ============
clkinv_2  12.53        15.26        -30.08       -15.74
dfxtp_1   13.64        13.07        -63.53       -34.98
dfrtp_4   14.73        14.17        -63.53       -34.97
sdfxtp_1  13.64        13.07        -63.53       -34.98
dlxtp_1   10.61        10.06        -48.71       -25.54
dlclkp_2  35.01        10.49        -85.88       -54.00
========= ============ ============ ============ ============

9. Tests
========

tests/fit.test and tests/model.test cover the fit, the networks, the bound and both models (``tclsh tests/run.tcl -file fit.test``, and the same for model.test). They recover VT and alpha from synthetic laws, check the clkinv_2 widths of 3.0 um and 0.84 um by hand, hold the bound just inside and just past 5 % on both sides, pick every worst in both orders, and fail on missing or garbled input. Cases fit-8.1 to fit-8.3 check that a miss outside the pending rows is reported and that the half-supply points stand on their group rows. The Runge-Kutta solver is held to an RC discharge and to a hand integration of a saturated discharge. The closed-form delay of clkinv_2 (25.68 ps at 16.5 ps) is held to a hand calculation of eq. (6.51) within 0.02 ps, which the exchanged networks (25.40 ps) miss. Case fit-7.1, which asks the live clkinv_2 fit to meet its bound, fails and stands on signoff/pending as a listed miss (study:miss:test/fit-7.1).
