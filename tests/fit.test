# ==============================================================================
# fit.test : alpha-power fit, stage networks and capacitances
# ==============================================================================

package require tcltest 2.5
namespace import ::tcltest::*
package require exalt::fit

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
deck::configure [kit::header]

# ------------------------------------------------------------------------------
# Synthetic data
# ------------------------------------------------------------------------------

# An exact alpha-power law above VT with an exponential tail below it, on the
# 0.05 V fitting steps up to 1.8 V.
proc law {scale vt alpha vgs} {
    if {$vgs > $vt + 0.01} {
        return [expr {$scale * ($vgs - $vt) ** $alpha}]
    }
    return [expr {$scale * 0.01 ** $alpha * exp(($vgs - $vt - 0.01) / 0.05)}]
}

proc synthetic {scale vt alpha} {
    set vgs {}
    set ids {}
    for {set k 0} {$k <= 36} {incr k} {
        set v [expr {$k * 0.05}]
        lappend vgs $v
        lappend ids [law $scale $vt $alpha $v]
    }
    return [list $vgs $ids]
}

# One network on the 0.025 V grid whose drain sweep follows the law with a
# knee at VD0 = 0.6 V, so every constant has a closed value.
proc network_data {scale vt alpha} {
    set grid [fit::grid 1.8]
    set id0 [expr {$scale * (1.8 - $vt) ** $alpha}]
    set gate {}
    set half {}
    set drain {}
    foreach v $grid {
        lappend gate [law $scale $vt $alpha $v]
        lappend half [law $scale $vt $alpha $v]
        lappend drain [expr {$v < 0.6 ? $id0 * $v / 0.6 : $id0}]
    }
    return [dict create grid $grid gate $gate half $half drain $drain \
        reverse 1e-4 reverse_vds 0.3]
}

# ------------------------------------------------------------------------------
# SPICE numbers and kit devices
# ------------------------------------------------------------------------------

test fit-1.1 {kit widths in scaled units} -body {
    list [fit::spice_value 420000u] [fit::spice_value 1e+06u] [fit::spice_value 150000u]
} -result {0.42 1.0 0.15}

test fit-1.2 {a garbled number is refused} -body {
    fit::spice_value 42x0u
} -returnCodes error -result {unreadable SPICE number '42x0u'}

test fit-1.3 {a device line without width is refused} -body {
    fit::devices "X0 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt l=150000u ad=0"
} -returnCodes error -result {device X0 has no w}

test fit-1.4 {a subcircuit without devices is refused} -body {
    fit::devices ".subckt empty A Y\n.ends"
} -returnCodes error -result {subcircuit has no devices}

# ------------------------------------------------------------------------------
# Stage networks
# ------------------------------------------------------------------------------

# Hand calculation: clkinv_2 has three 1.0 um PMOS and two 0.42 um NMOS
# fingers in parallel, so 3.0 um and 0.84 um of width.
test fit-2.1 {clkinv_2 networks take every finger} -body {
    set cell [cells::load clkinv_2]
    set networks [fit::networks [fit::devices [deck::subckt [dict get $cell name]]] [dict get $cell stage]]
    set lengths {}
    foreach type {n p} {
        foreach device [dict get $networks $type devices] {
            lappend lengths [dict get $device l]
        }
    }
    list [format %.2f [dict get $networks n width]] [llength [dict get $networks n paths]] \
         [format %.2f [dict get $networks p width]] [llength [dict get $networks p paths]] \
         [lsort -unique $lengths]
} -result {0.84 2 3.00 3 0.15}

test fit-2.2 {the dfxtp_1 stage is the clock inverter on a_27_47#} -body {
    set cell [cells::load dfxtp_1]
    set networks [fit::networks [fit::devices [deck::subckt [dict get $cell name]]] [dict get $cell stage]]
    list [dict get $networks n paths] [dict get $networks n width] \
         [dict get $networks p paths] [dict get $networks p width]
} -result {X18 0.42 X19 0.64}

test fit-2.3 {the dlclkp_2 NAND2 pull-down is the series pair, the off PMOS is left out} -body {
    set cell [cells::load dlclkp_2]
    set networks [fit::networks [fit::devices [deck::subckt [dict get $cell name]]] [dict get $cell stage]]
    list [dict get $networks n paths] [dict get $networks n width] [dict get $networks p paths]
} -result {{{X19 X21}} 0.42 X1}

test fit-2.4 {a stage input that gates no path fails} -body {
    set devices [fit::devices [deck::subckt sky130_fd_sc_hd__clkinv_2]]
    fit::networks $devices {input B output Y kind inverter}
} -returnCodes error -result {no pull-down path from Y gated by B}

test fit-2.5 {an unknown stage kind fails} -body {
    set devices [fit::devices [deck::subckt sky130_fd_sc_hd__clkinv_2]]
    fit::networks $devices {input A output Y kind nor2}
} -returnCodes error -result {stage kind nor2 is not inverter or nand2}

test fit-2.6 {a stage description without output fails} -body {
    fit::networks {} {input A kind inverter}
} -returnCodes error -result {stage description has no output}

test fit-2.7 {the NAND2 series device is swept with its other gate high} -body {
    set cell [cells::load dlclkp_2]
    set networks [fit::networks [fit::devices [deck::subckt [dict get $cell name]]] [dict get $cell stage]]
    fit::network_lines n [dict get $networks n] [dict get $cell stage]
} -result {{xn_x19     dn vpwr n_a_1041_47h 0 sky130_fd_pr__nfet_01v8 w=420000u l=150000u} {xn_x21     n_a_1041_47h gn 0 0 sky130_fd_pr__nfet_01v8 w=420000u l=150000u}}

# ------------------------------------------------------------------------------
# Least squares
# ------------------------------------------------------------------------------

test fit-3.1 {a straight line by hand} -body {
    lassign [fit::line {0 1 2 3} {1 3 5 7}] intercept slope sse
    list [format %.6f $intercept] [format %.6f $slope] [format %.6f $sse]
} -result {1.000000 2.000000 0.000000}

test fit-3.2 {VT and alpha are recovered from synthetic data} -body {
    lassign [synthetic 2e-4 0.45 1.3] vgs ids
    set result [fit::alpha_power $vgs $ids 1.8]
    list [format %.6f [dict get $result vt]] [format %.6f [dict get $result alpha]] \
         [format %.6e [dict get $result scale]]
} -result {0.450000 1.300000 2.000000e-04}

# The tangent is taken at 1.75 V, where the central difference is largest:
# gm = 5e-5 (1.1^1.8 - 1.0^1.8) / 0.1 = 9.360e-5 A/V and ID = 5e-5 1.05^1.8 =
# 5.459e-5 A, so the tangent meets zero at 1.75 - 0.583 = 1.167 V and the
# range starts at the first step at or above 1.267 V.
test fit-3.3 {a second law with a higher alpha is recovered too} -body {
    lassign [synthetic 5e-5 0.70 1.8] vgs ids
    set result [fit::alpha_power $vgs $ids 1.8]
    list [format %.6f [dict get $result vt]] [format %.6f [dict get $result alpha]] [dict get $result first] \
         [format %.3f [dict get $result tangent]]
} -result {0.700000 1.800000 1.3 1.167}

# Steep laws 1e-6 (VGS - 0.5)^alpha have their tangent at 1.75 V. For alpha =
# 5.5, gm = (4.2334 - 2.7258) uA / 0.1 V = 15.076 uA/V and ID = 3.4120 uA, so
# the tangent is at 1.5237 V and four points from 1.65 V remain. For alpha =
# 7, gm = 26.917 uA/V and ID = 4.7684 uA put it at 1.5728 V, which leaves
# three.
proc steep {alpha} {
    set vgs {}
    set ids {}
    for {set k 0} {$k <= 36} {incr k} {
        set v [expr {$k * 0.05}]
        lappend vgs $v
        lappend ids [expr {$v > 0.5 ? 1e-6 * ($v - 0.5) ** $alpha : 1e-12 * exp(($v - 0.5) / 0.05)}]
    }
    return [list $vgs $ids]
}

test fit-3.4 {a range of four points fits, three points are just past the limit} -body {
    lassign [steep 5.5] vgs ids
    set four [fit::alpha_power $vgs $ids 1.8]
    lassign [steep 7.0] vgs ids
    set code [catch {fit::alpha_power $vgs $ids 1.8} message]
    list [dict get $four points] [format %.2f [dict get $four first]] [format %.4f [dict get $four tangent]] \
         [format %.6f [dict get $four vt]] $code $message
} -result {4 1.65 1.5237 0.500000 1 {alpha-power fit: only 3 points from VGS 1.673 V to the supply}}

# An exponential current has no power-law VT, and the search runs to its
# lower edge. A law whose VT lies just inside the scan still fits.
test fit-3.11 {a VT on the edge of the search fails} -body {
    set vgs {}
    set ids {}
    for {set k 0} {$k <= 36} {incr k} {
        lappend vgs [expr {$k * 0.05}]
        lappend ids [expr {1e-12 * exp($k * 0.05 / 0.25)}]
    }
    set code [catch {fit::alpha_power $vgs $ids 1.8} message]
    lassign [synthetic 2e-4 0.01 1.3] vgs ids
    set inside [format %.6f [dict get [fit::alpha_power $vgs $ids 1.8] vt]]
    list $code [string match "alpha-power fit: VT 0.0000 V lies within one scan cell of the search edge*" $message] $inside
} -result {1 1 0.010000}

test fit-3.5 {a garbled current fails} -body {
    lassign [synthetic 2e-4 0.45 1.3] vgs ids
    fit::alpha_power $vgs [lreplace $ids 30 30 n/a] 1.8
} -returnCodes error -result {alpha-power fit: garbled point '1.5' 'n/a'}

test fit-3.6 {too few points fail} -body {
    fit::alpha_power {1.0 1.2 1.4} {1e-5 2e-5 3e-5} 1.8
} -returnCodes error -result {alpha-power fit needs four or more points, got 3 VGS and 3 currents}

test fit-3.7 {a negative current anywhere in the sweep fails} -body {
    lassign [synthetic 2e-4 0.45 1.3] vgs ids
    fit::alpha_power $vgs [lreplace $ids 30 30 -1e-6] 1.8
} -returnCodes error -result {alpha-power fit: current -1e-6 at VGS 1.5 is not positive}

# The NAND2 pull-down of dlclkp_2, whose upper device flattens the current at
# high VGS. A range that followed the fitted VT ratcheted up on this sweep to
# VT = 1.339 V and alpha = 0.167 from 8 points. By hand the largest central
# difference is at 1.2 V, (59.029 - 44.379) uA / 0.1 V = 146.5 uA/V with ID =
# 51.69 uA, so the tangent meets zero at 1.2 - 0.3529 = 0.8472 V and the fit
# takes the 18 steps from 0.95 V. A separate least-squares search of the same
# 18 points (a 20,001-point VT scan, then a finer one) gave VT = 0.86863 V and
# alpha = 0.80192.
proc nand_sweep {} {
    set data [util::read_dict [file join $::here cases dlclkp_2_nand_iv.tcl]]
    lassign [fit::split_grid [dict get $data grid] [dict get $data gate]] fitting
    set vgs {}
    set ids {}
    foreach {v i} $fitting {
        lappend vgs $v
        lappend ids $i
    }
    return [list $vgs $ids]
}

test fit-3.8 {the stacked pull-down fits over a fixed range, VT as by hand} -body {
    lassign [nand_sweep] vgs ids
    set result [fit::alpha_power $vgs $ids 1.8]
    list [format %.4f [dict get $result tangent]] [dict get $result first] [dict get $result points] \
         [expr {abs([dict get $result vt] - 0.86863) < 2e-4}] \
         [expr {abs([dict get $result alpha] - 0.80192) < 1e-3}] [expr {[dict get $result vt] < 1.0}]
} -result {0.8472 0.95 18 1 1 1}

test fit-3.9 {the fitted VT of the stacked pull-down is a least-squares minimum} -body {
    lassign [nand_sweep] vgs ids
    set result [fit::alpha_power $vgs $ids 1.8]
    set xs [lrange $vgs end-17 end]
    set ys [lrange $ids end-17 end]
    set vt [dict get $result vt]
    set at [lindex [fit::log_fit $xs $ys $vt] 2]
    list [expr {[lindex [fit::log_fit $xs $ys [expr {$vt - 0.002}]] 2] > $at}] \
         [expr {[lindex [fit::log_fit $xs $ys [expr {$vt + 0.002}]] 2] > $at}]
} -result {1 1}

test fit-3.10 {the whole stacked network fits with constants and passes to the model} -body {
    set data [util::read_dict [file join $::here cases dlclkp_2_nand_iv.tcl]]
    set constants [fit::constants n [fit::shape $data 1.8] $data 1.8]
    list [format %.3f [dict get $constants vt]] [format %.3f [dict get $constants alpha]] \
         [format %.3f [dict get $constants tangent_vt]] [dict get $constants first_vgs]
} -result {0.869 0.802 0.847 0.95}

# ------------------------------------------------------------------------------
# Constants
# ------------------------------------------------------------------------------

# Hand calculation with ID0 = 2e-4 (1.35)^1.3: Ks = 2e-4, Kt = ID0 / (0.6
# 1.35^0.65), Kr = 1e-4 / (0.3 1.35^0.65), VD0 = 0.6 V.
test fit-4.1 {constants of eqs. (6.11) to (6.13)} -body {
    set data [network_data 2e-4 0.45 1.3]
    set shape [fit::shape $data 1.8]
    set constants [fit::constants p $shape $data 1.8]
    set id0 [expr {2e-4 * 1.35 ** 1.3}]
    list [format %.6f [dict get $constants vt]] [format %.4f [dict get $constants vd0]] \
         [format %.6e [dict get $constants ks]] \
         [format %.6e [expr {[dict get $constants kt] / ($id0 / (0.6 * 1.35 ** 0.65))}]] \
         [format %.6e [expr {[dict get $constants kr] / (1e-4 / (0.3 * 1.35 ** 0.65))}]]
} -result {-0.450000 0.6000 2.000000e-04 1.000000e+00 1.000000e+00}

test fit-4.2 {sweeps that disagree at VGS = VDS = Vdd fail} -body {
    set data [network_data 2e-4 0.45 1.3]
    dict set data drain [lreplace [dict get $data drain] end end 1e-3]
    fit::constants n [fit::shape $data 1.8] $data 1.8
} -returnCodes error -match glob -result {network n: ID at VGS = VDS = Vdd differs between sweeps*}

test fit-4.3 {a drain sweep that never bends gives VD0 outside the supply} -body {
    set data [network_data 2e-4 0.45 1.3]
    set id0 [lindex [dict get $data drain] end]
    set ramp {}
    foreach v [dict get $data grid] {
        lappend ramp [expr {$id0 * ($v / 1.8) ** 2}]
    }
    dict set data drain $ramp
    fit::constants n [fit::shape $data 1.8] $data 1.8
} -returnCodes error -match glob -result {network n: VD0 * V is outside 0 to 1.8 V}

test fit-4.4 {the law is continuous at the knee and flat above it} -body {
    set parameters {vt 0.45 alpha 1.3 ks 2e-4 kt 0 vd0 0.6}
    dict set parameters kt [expr {2e-4 * 1.35 ** 1.3 / (0.6 * 1.35 ** 0.65)}]
    set knee [expr {0.6 * (0.9 / 1.35) ** 0.65}]
    list [format %.9e [fit::forward $parameters 0.9 [expr {$knee - 1e-12}] 1.8]] \
         [format %.9e [fit::forward $parameters 0.9 [expr {$knee + 1e-12}] 1.8]] \
         [format %.9e [expr {2e-4 * 0.9 ** 1.3}]] [fit::forward $parameters -0.1 1.0 1.8]
} -result [list [format %.9e [expr {2e-4 * 0.9 ** 1.3}]] [format %.9e [expr {2e-4 * 0.9 ** 1.3}]] \
    [format %.9e [expr {2e-4 * 0.9 ** 1.3}]] 0.0]

test fit-4.5 {IV data with a missing point fails} -body {
    fit::iv_data {ireverse_n 1e-6} 1.8
} -returnCodes error -result {IV data has no igate_n_k0}

# ------------------------------------------------------------------------------
# Fit bound
# ------------------------------------------------------------------------------

test fit-5.1 {4.99 % above SPICE passes, 5.01 % fails} -body {
    list [dict get [fit::item n 1.0 1.8 1e-4 1.0499e-4 1] pass] \
         [dict get [fit::item n 1.0 1.8 1e-4 1.0501e-4 1] pass]
} -result {1 0}

test fit-5.2 {4.99 % below SPICE passes, 5.01 % fails} -body {
    list [dict get [fit::item p 1.0 0.9 1e-4 0.9501e-4 1] pass] \
         [dict get [fit::item p 1.0 0.9 1e-4 0.9499e-4 1] pass]
} -result {1 0}

test fit-5.3 {a triode point is reported but not gated} -body {
    set item [fit::item n 1.7 0.9 1e-4 1.2e-4 0]
    list [format %.1f [dict get $item error_pct]] [dict get $item pass]
} -result {20.0 1}

test fit-5.4 {the worst saturated item wins in either order} -body {
    set small [fit::item n 1.0 1.8 1e-4 0.97e-4 1]
    set large [fit::item p 1.1 1.8 1e-4 1.04e-4 1]
    set triode [fit::item n 1.7 0.9 1e-4 1.3e-4 0]
    list [dict get [fit::judge [list $small $large $triode]] worst network] \
         [dict get [fit::judge [list $triode $large $small]] worst network] \
         [dict get [fit::judge [list $large $small]] pass]
} -result {p p 1}

test fit-5.5 {one failed item fails the judgement} -body {
    set good [fit::item n 1.0 1.8 1e-4 1.01e-4 1]
    set bad [fit::item n 1.1 1.8 1e-4 0.9e-4 1]
    set verdict [fit::judge [list $good $bad]]
    list [dict get $verdict pass] [dict get $verdict failed]
} -result {0 1}

test fit-5.6 {a garbled item fails} -body {
    fit::judge [list {network n pass 1 saturated 1}]
} -returnCodes error -match glob -result {fit check: garbled item*}

test fit-5.7 {no saturated item is no verdict} -body {
    fit::judge [list [fit::item n 1.7 0.9 1e-4 1.0e-4 0]]
} -returnCodes error -result {fit check: no held-out point in saturation}

# The tangent of this law is at 1.75 - 1.40644 / 1.40610 = 0.7498 V, so the
# fitting range starts at 0.85 V. The held-out points start a margin above
# the fitted VT of 0.45 V, below the range, and run from 0.575 V to 1.775 V,
# 25 at each VDS.
test fit-5.8 {held-out VGS start a margin above VT, below the fitting range} -body {
    set data [network_data 2e-4 0.45 1.3]
    set constants [fit::constants n [fit::shape $data 1.8] $data 1.8]
    set items [fit::check n $constants $data 1.8]
    list [format %.2f [dict get $constants first_vgs]] [format %.3f [dict get [lindex $items 0] vgs]] [llength $items]
} -result {0.85 0.575 50}

test fit-5.9 {an exact law passes its own check} -body {
    set data [network_data 2e-4 0.45 1.3]
    set constants [fit::constants n [fit::shape $data 1.8] $data 1.8]
    set verdict [fit::judge [fit::check n $constants $data 1.8]]
    list [dict get $verdict pass] [expr {abs([dict get $verdict worst error_pct]) < 1e-6}]
} -result {1 1}

# ------------------------------------------------------------------------------
# Capacitances
# ------------------------------------------------------------------------------

test fit-6.1 {clkinv_2 terms: drive, own drains and the next stage's gates} -body {
    set bench [fit::bench [cells::load clkinv_2]]
    set count {}
    foreach term [fit::capacitance_terms [dict get $bench groups]] {
        dict incr count [lindex $term 0]
    }
    list [lsort -stride 2 $count] [dict get $bench output] [dict get $bench input]
} -result {{cdbn 6 cdbp 9 cl1 12 cl2 8 cm 10} y a}

test fit-6.2 {a device whose source is the output uses its source terms} -body {
    set bench [fit::bench [cells::load clkinv_2]]
    set found {}
    foreach term [fit::capacitance_terms [dict get $bench groups]] {
        if {[string match *xdut.x3.* [lindex $term 2]]} {
            lappend found $term
        }
    }
    lindex $found 0
} -result {cm - {@m.xdut.x3.msky130_fd_pr__nfet_01v8[csg]}}

test fit-6.3 {the internal clock net of dfxtp_1 is probed inside the instance} -body {
    dict get [fit::bench [cells::load dfxtp_1]] output
} -result {xdut.a_27_47#}

proc sample_values {tend_fall tend_rise} {
    set values [dict create vstart_fall 1.8 vstart_rise 0.0]
    set times [fit::edges 1e-11]
    dict set values tend_fall [expr {[dict get $times fall] + $tend_fall}]
    dict set values tend_rise [expr {[dict get $times rise] + $tend_rise}]
    foreach edge {fall rise} {
        foreach region {1 2 3} {
            for {set k 0} {$k < 10} {incr k} {
                foreach category {cm cdbn cdbp cl1 cl2} {
                    set value [expr {$category eq "cm" ? $region * 1e-15 : 0.5e-15}]
                    if {$category eq "cl1" && $k % 2} {
                        set value 1.5e-15
                    }
                    dict set values c_${category}_${edge}_r${region}_k$k $value
                }
            }
        }
    }
    return $values
}

# Hand calculation: region 2 has CM 2 fF, CDBn, CDBp and CL2 0.5 fF each and
# CL1 alternating 0.5 and 1.5 fF, so CL1 averages 1 fF and Ct is 4.5 fF.
test fit-6.4 {region averages and Ct by hand} -body {
    set tau [deck::full_swing 1e-11]
    set caps [fit::caps_read [sample_values [expr {2 * $tau}] [expr {2 * $tau}]] 1e-11]
    list [format %.3g [dict get $caps fall regions 2 cm]] [format %.3g [dict get $caps fall regions 2 cl1]] \
         [format %.3g [dict get $caps rise regions 2 ct]]
} -result {2e-15 1e-15 4.5e-15}

test fit-6.5 {half supply crossed just after the ramp passes, just before fails} -body {
    set tau [deck::full_swing 1e-11]
    set passed [catch {fit::caps_read [sample_values [expr {$tau + 1e-15}] [expr {2 * $tau}]] 1e-11}]
    set failed [catch {fit::caps_read [sample_values [expr {2 * $tau}] [expr {$tau - 1e-15}]] 1e-11} message]
    list $passed $failed [string match "*region 3 does not exist*" $message]
} -result {0 1 1}

test fit-6.6 {a missing sample fails} -body {
    set tau [deck::full_swing 1e-11]
    fit::caps_read [dict remove [sample_values [expr {2 * $tau}] [expr {2 * $tau}]] c_cl2_rise_r3_k9] 1e-11
} -returnCodes error -result {capacitance run has no c_cl2_rise_r3_k9}

test fit-6.7 {an output that does not start at its rail fails} -body {
    set tau [deck::full_swing 1e-11]
    fit::caps_read [dict replace [sample_values [expr {2 * $tau}] [expr {2 * $tau}]] vstart_fall 1.5] 1e-11
} -returnCodes error -result {stage output starts at 1.5 V before its fall edge}

# ------------------------------------------------------------------------------
# Stage runs (ngspice through the pool, cached)
# ------------------------------------------------------------------------------

testConstraint ngspice [expr {[auto_execok ngspice] ne ""}]

# A scratch build that shares the deck cache, so only new decks run.
proc scratch_build {name} {
    set build [makeDirectory $name]
    set cache [file join $::root build cache]
    file mkdir $cache
    if {![file exists [file join $build cache]]} {
        file link -symbolic [file join $build cache] $cache
    }
    return $build
}

# The build folder goes through env(1), because unsetting the env array cuts
# Tcl's link to the process environment for every later exec.
proc run_stage {root build args} {
    set code [catch {exec env EXALT_BUILD=$build [info nameofexecutable] \
        [file join $root exalt.tcl] {*}$args 2>@1} output]
    return [list $code $output]
}

proc failed_points {output} {
    if {![regexp {(\d+) of (\d+) held-out bias points miss} $output -> failed total]} {
        return {}
    }
    return $failed
}

# The fit misses its bound on the kit's devices, so this case fails and stands
# as a listed miss until the law or the bound changes.
test fit-7.1 {clkinv_2 meets the 5 % fit bound at every held-out point} -constraints ngspice -body {
    lassign [run_stage $root [scratch_build fit_build] fit clkinv_2] code output
    list $code [failed_points $output]
} -result {0 {}}

test fit-7.2 {alpha exchanged in a copy fails the fit check of the n network} -constraints ngspice -body {
    lassign [run_stage $root [scratch_build fit_build] fit clkinv_2] clean_code output

    set copy [makeDirectory fit_fault_copy]
    foreach item {exalt.tcl lib decks cells signoff} {
        file copy -force [file join $root $item] $copy
    }
    exec patch -p1 -s -d $copy -i [file join $here faults alpha_exchanged.patch]
    lassign [run_stage $copy [scratch_build fit_fault_build] fit clkinv_2] code output
    list $clean_code $code [string match "*stand on no pending row: fit/clkinv_2/n/vds_1.800*" $output]
} -result {0 1 1}

# ------------------------------------------------------------------------------
# Listed misses guard the rest of each network
# ------------------------------------------------------------------------------

test fit-8.1 {a dlclkp_2 n point at Vdd outside the listed VGS range stops the stage} -body {
    set rows [check::pending_rows]
    set listed [fit::item n 1.425 1.8 100e-6 87e-6 1]
    set above  [fit::item n 1.775 1.8 100e-6 93e-6 1]
    set below  [fit::item n 1.025 1.8 100e-6 93e-6 1]
    fit::unlisted dlclkp_2 [list $listed $above $below] $rows
} -result {fit/dlclkp_2/n/vds_1.800/vgs_1.775 fit/dlclkp_2/n/vds_1.800/vgs_1.025}

test fit-8.2 {no point at Vdd of an inverter stage is listed, in either item order} -body {
    set rows [check::pending_rows]
    set n [fit::item n 1.375 1.8 100e-6 94e-6 1]
    set p [fit::item p 1.375 1.8 100e-6 93e-6 1]
    list [fit::unlisted clkinv_2 [list $n $p] $rows] [fit::unlisted clkinv_2 [list $p $n] $rows]
} -result {{fit/clkinv_2/n/vds_1.800/vgs_1.375 fit/clkinv_2/p/vds_1.800/vgs_1.375} {fit/clkinv_2/p/vds_1.800/vgs_1.375 fit/clkinv_2/n/vds_1.800/vgs_1.375}}

test fit-8.4 {p points at Vdd below the fitting range are listed up to 1.125 V, 1.175 V is not} -body {
    set rows [check::pending_rows]
    set items {}
    foreach vgs {1.025 1.075 1.125 1.175} {
        lappend items [fit::item p $vgs 1.8 100e-6 80e-6 1]
    }
    list [fit::unlisted dfxtp_1 $items $rows] [fit::unlisted dfxtp_1 [lreverse $items] $rows]
} -result {fit/dfxtp_1/p/vds_1.800/vgs_1.175 fit/dfxtp_1/p/vds_1.800/vgs_1.175}

test fit-8.3 {the half-supply points stand on their group rows} -body {
    fit::unlisted clkinv_2 [list [fit::item n 0.925 0.9 30e-6 44e-6 1]] [check::pending_rows]
} -result {}

cleanupTests
