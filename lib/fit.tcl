# ==============================================================================
# fit.tcl : alpha-power fit and capacitances of the clock stage
# ==============================================================================

package require Tcl 8.6
package require exalt::util
package require exalt::pool
package require exalt::deck
package require exalt::cells
package require exalt::kit
package require exalt::check
package provide exalt::fit 1.0

# Equation, figure and table numbers are those of "Timing Uncertainty in
# Sigma-Delta Analog-to-Digital Converters", chapter 6.

namespace eval fit {
    variable step       0.05
    variable margin     0.1
    variable bound_pct  5.0
    variable scan       400
    variable golden     120
    variable samples    10
    variable window     0.5e-9
    variable settle     0.1e-9
    # reverse-region drain voltage, the same share of the supply as the
    # dissertation's 0.6 V at 3.3 V (table 6.3)
    variable reverse_share [expr {0.6 / 3.3}]
    variable suffixes {
        f 1e-15  p 1e-12  n 1e-9  u 1e-6  m 1e-3  k 1e3  meg 1e6  g 1e9
    }
}

# ------------------------------------------------------------------------------
# Kit devices
# ------------------------------------------------------------------------------

proc fit::spice_value {text} {
    variable suffixes
    set text [string tolower $text]
    if {![regexp {^([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[fpnumkg])?$} $text -> number suffix]} {
        error "unreadable SPICE number '$text'"
    }
    if {$suffix eq ""} {
        return [expr {double($number)}]
    }
    return [expr {$number * [dict get $suffixes $suffix]}]
}

# Device lines of a kit subcircuit. Widths and lengths are in um, because the
# kit's models scale every geometry by 1u.
proc fit::devices {text} {
    set devices {}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {![regexp -nocase {^x} $line]} {
            continue
        }
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] < 8} {
            error "unreadable device line '$line'"
        }
        lassign $words name drain gate source bulk model
        if {[string match *nfet* $model]} {
            set type n
        } elseif {[string match *pfet* $model]} {
            set type p
        } else {
            error "device $name has unknown model $model"
        }
        set device [dict create name $name type $type model $model \
            d $drain g $gate s $source b $bulk]
        foreach word [lrange $words 6 end] {
            if {![regexp {^([a-z]+)=(\S+)$} $word -> key value]} {
                error "unreadable parameter '$word' on device $name"
            }
            if {$key in {w l}} {
                dict set device $key [spice_value $value]
            }
        }
        foreach key {w l} {
            if {![dict exists $device $key] || [dict get $device $key] <= 0} {
                error "device $name has no $key"
            }
        }
        lappend devices $device
    }
    if {[llength $devices] == 0} {
        error "subcircuit has no devices"
    }
    return $devices
}

proc fit::rail {type} {
    return [expr {$type eq "n" ? "VGND" : "VPWR"}]
}

# Paths of one device type from the stage output to its rail. Every path holds
# a device gated by the stage input. An inverter takes single devices and a
# NAND2 pull-down a series pair, whose other gate is held high.
proc fit::paths {devices stage type} {
    set input [dict get $stage input]
    set output [dict get $stage output]
    set rail [rail $type]
    set depth [expr {[dict get $stage kind] eq "nand2" && $type eq "n" ? 2 : 1}]
    set found {}
    set frontier [list [list $output {}]]
    for {set level 1} {$level <= $depth} {incr level} {
        set next {}
        foreach entry $frontier {
            lassign $entry node used
            foreach device $devices {
                if {[dict get $device type] ne $type || [dict get $device name] in $used} {
                    continue
                }
                set drain [dict get $device d]
                set source [dict get $device s]
                if {$drain eq $node} {
                    set far $source
                } elseif {$source eq $node} {
                    set far $drain
                } else {
                    continue
                }
                set path [concat $used [list [dict get $device name]]]
                if {$far eq $rail} {
                    if {$level == $depth} {
                        lappend found $path
                    }
                } elseif {$far ni [list $output $input VGND VPWR]} {
                    lappend next [list $far $path]
                }
            }
        }
        set frontier $next
    }
    set kept {}
    foreach path $found {
        set gated 0
        foreach name $path {
            if {[dict get [device $devices $name] g] eq $input} {
                incr gated
            }
        }
        if {$gated == 1} {
            lappend kept $path
        }
    }
    return $kept
}

proc fit::device {devices name} {
    foreach device $devices {
        if {[dict get $device name] eq $name} {
            return $device
        }
    }
    error "no device $name"
}

# Both networks of the stage, every finger at its own W and L.
proc fit::networks {devices stage} {
    foreach key {input output kind} {
        if {![dict exists $stage $key]} {
            error "stage description has no $key"
        }
    }
    if {[dict get $stage kind] ni {inverter nand2}} {
        error "stage kind [dict get $stage kind] is not inverter or nand2"
    }
    set networks {}
    foreach type {n p} {
        set paths [paths $devices $stage $type]
        if {[llength $paths] == 0} {
            error "no [expr {$type eq "n" ? "pull-down" : "pull-up"}] path from [dict get $stage output] gated by [dict get $stage input]"
        }
        set width 0.0
        set members {}
        foreach path $paths {
            foreach name $path {
                set member [device $devices $name]
                lappend members $member
                if {[dict get $member g] eq [dict get $stage input]} {
                    set width [expr {$width + [dict get $member w]}]
                }
            }
        }
        dict set networks $type [dict create paths $paths devices $members width $width]
    }
    return $networks
}

# ngspice names the model's own MOSFET inside each kit device subcircuit.
proc fit::mosfet {instance model} {
    return "m.$instance.m$model"
}

# ------------------------------------------------------------------------------
# IV deck
# ------------------------------------------------------------------------------

proc fit::grid {vdd} {
    variable step
    set half [expr {$step / 2.0}]
    set count [expr {round($vdd / $half)}]
    if {abs($count * $half - $vdd) > 1e-9} {
        error "supply $vdd V is not a whole number of half steps of $step V"
    }
    set values {}
    for {set k 0} {$k <= $count} {incr k} {
        lappend values [expr {$k * $half}]
    }
    return $values
}

proc fit::network_lines {type network stage} {
    set output [dict get $stage output]
    set input [dict get $stage input]
    if {$type eq "n"} {
        set map [dict create $output dn $input gn VGND 0 VNB 0 VPWR vpwr VPB vpwr]
        set held vpwr
    } else {
        set map [dict create $output dp $input gp VGND 0 VNB 0 VPWR vpwr VPB vpwr]
        set held 0
    }
    set lines {}
    foreach device [dict get $network devices] {
        set nodes {}
        foreach terminal {d g s b} {
            set node [dict get $device $terminal]
            if {[dict exists $map $node]} {
                lappend nodes [dict get $map $node]
            } elseif {$terminal eq "g"} {
                lappend nodes $held
            } else {
                lappend nodes ${type}_[string map {# h} $node]
            }
        }
        set name x${type}_[string tolower [dict get $device name]]
        lappend lines [format "%-10s %s %s w=%.6gu l=%.6gu" $name [join $nodes] \
            [dict get $device model] [expr {[dict get $device w] * 1e6}] [expr {[dict get $device l] * 1e6}]]
    }
    return $lines
}

proc fit::iv_job {name networks stage} {
    variable reverse_share
    set vdd $deck::vdd
    set grid [grid $vdd]
    set half [expr {[lindex $grid 1] - [lindex $grid 0]}]
    set reverse [expr {$reverse_share * $vdd}]
    set lines {}
    set control {}
    set expect {}
    set echo {}

    dict for {type network} $networks {
        lappend lines {*}[network_lines $type $network $stage]
    }

    # the sweeps run one half step past the supply, so the last point is never
    # lost to rounding of the sweep variable
    set stop [expr {$vdd + $half}]
    set sweeps [list \
        gate  [format "dc vgate 0 %g %g" $stop $half] vdrain $vdd \
        half  [format "dc vgate 0 %g %g" $stop $half] vdrain [expr {$vdd / 2.0}] \
        drain [format "dc vdrain 0 %g %g" $stop $half] vgate $vdd]
    foreach {sweep command held value} $sweeps {
        lappend control "* $sweep sweep" "alter vgate dc = $vdd" "alter vdrain dc = $vdd" \
            "alter $held dc = [format %g $value]" $command
        set node [expr {$held eq "vgate" ? "gn" : "dsource"}]
        lappend control "meas dc echo_$sweep find v($node) at=[format %.6g [expr {$vdd / 2.0}]]"
        lappend expect echo_$sweep
        dict set echo echo_$sweep $value
        set k 0
        foreach point $grid {
            foreach type {n p} {
                set measure i${sweep}_${type}_k$k
                lappend control "meas dc $measure find i(vsense_$type) at=[format %.6g $point]"
                lappend expect $measure
            }
            incr k
        }
    }

    lappend control "* reverse point" "alter vdrain dc = [format %.6g [expr {-$reverse}]]" \
        "alter vgate dc = [format %.6g [expr {$vdd - $reverse}]]" op \
        "let echo_reverse_drain = v(dsource)" "print echo_reverse_drain" \
        "let echo_reverse_gate = v(gn)" "print echo_reverse_gate"
    lappend expect echo_reverse_drain echo_reverse_gate
    dict set echo echo_reverse_drain [expr {-$reverse}]
    dict set echo echo_reverse_gate [expr {$vdd - $reverse}]
    foreach type {n p} {
        lappend control "let ireverse_$type = i(vsense_$type)" "print ireverse_$type"
        lappend expect ireverse_$type
        foreach device [dict get $networks $type devices] {
            set label w_${type}_[string tolower [dict get $device name]]
            set path [mosfet x${type}_[string tolower [dict get $device name]] [dict get $device model]]
            lappend control "let $label = @$path\[w\]" "print $label"
            lappend expect $label
            dict set echo $label [expr {[dict get $device w] * 1e-6}]
        }
    }

    set fields [dict merge [deck::common] [dict create cell $name \
        networks [join $lines \n] points [join $control \n]]]
    set text [deck::fill iv_sweep.sp $fields]
    return [pool::job "[cells::short $name] iv sweep" $text $expect echo $echo]
}

# Currents per network: gate and half sweeps over VGS, the drain sweep over VDS,
# all as magnitudes in the device's own forward sense.
proc fit::iv_data {values vdd} {
    variable reverse_share
    set grid [grid $vdd]
    set data {}
    foreach type {n p} {
        foreach sweep {gate half drain} {
            set currents {}
            set k 0
            foreach point $grid {
                set name i${sweep}_${type}_k$k
                if {![dict exists $values $name]} {
                    error "IV data has no $name"
                }
                lappend currents [expr {double([dict get $values $name])}]
                incr k
            }
            dict set data $type $sweep $currents
        }
        if {![dict exists $values ireverse_$type]} {
            error "IV data has no ireverse_$type"
        }
        dict set data $type reverse [expr {-double([dict get $values ireverse_$type])}]
        dict set data $type reverse_vds [expr {$reverse_share * $vdd}]
        dict set data $type grid $grid
    }
    return $data
}

# ------------------------------------------------------------------------------
# Least squares
# ------------------------------------------------------------------------------

# Straight line y = intercept + slope x. Returns {intercept slope sse}.
proc fit::line {xs ys} {
    set count [llength $xs]
    if {$count < 2 || $count != [llength $ys]} {
        error "line fit needs two or more pairs, got $count x and [llength $ys] y"
    }
    set mean_x [expr {[tcl::mathop::+ {*}$xs] / double($count)}]
    set mean_y [expr {[tcl::mathop::+ {*}$ys] / double($count)}]
    set sxx 0.0
    set sxy 0.0
    foreach x $xs y $ys {
        set sxx [expr {$sxx + ($x - $mean_x) ** 2}]
        set sxy [expr {$sxy + ($x - $mean_x) * ($y - $mean_y)}]
    }
    if {$sxx <= 0} {
        error "line fit over a single x value"
    }
    set slope [expr {$sxy / $sxx}]
    set intercept [expr {$mean_y - $slope * $mean_x}]
    set sse 0.0
    foreach x $xs y $ys {
        set sse [expr {$sse + ($y - $intercept - $slope * $x) ** 2}]
    }
    return [list $intercept $slope $sse]
}

# ln ID = ln K + alpha ln(VGS - VT) for a trial VT.
proc fit::log_fit {vgs ids vt} {
    set xs {}
    set ys {}
    foreach v $vgs i $ids {
        lappend xs [expr {log($v - $vt)}]
        lappend ys [expr {log($i)}]
    }
    return [line $xs $ys]
}

# VT and alpha by least squares on the logarithm over a VGS range fixed once,
# from the tangent threshold plus margin up to the supply. A range that
# followed the fitted VT ratcheted upward on a stacked pull-down, whose
# current flattens at high VGS. vgs and ids hold the fitting steps only.
proc fit::alpha_power {vgs ids vdd} {
    variable margin
    variable scan
    variable golden
    if {[llength $vgs] != [llength $ids] || [llength $vgs] < 4} {
        error "alpha-power fit needs four or more points, got [llength $vgs] VGS and [llength $ids] currents"
    }
    # a current that is not positive anywhere would bend the tangent too
    foreach v $vgs i $ids {
        if {![string is double -strict $v] || ![string is double -strict $i]} {
            error "alpha-power fit: garbled point '$v' '$i'"
        }
        if {$i <= 0} {
            error "alpha-power fit: current $i at VGS $v is not positive"
        }
    }
    set tangent [tangent $vgs $ids]
    set from [expr {$tangent + $margin}]
    set xs {}
    set ys {}
    foreach v $vgs i $ids {
        if {$v >= $from - 1e-9 && $v <= $vdd + 1e-9} {
            lappend xs $v
            lappend ys $i
        }
    }
    if {[llength $xs] < 4} {
        error "alpha-power fit: only [llength $xs] points from VGS [format %.3f $from] V to the supply"
    }

    # coarse scan of VT below the range, then golden section around the best cell
    set top [expr {[lindex $xs 0] - 1e-6}]
    set best_vt 0.0
    set best_sse Inf
    set cell [expr {$top / $scan}]
    for {set k 0} {$k <= $scan} {incr k} {
        set trial [expr {$k * $cell}]
        set sse [lindex [log_fit $xs $ys $trial] 2]
        if {$sse < $best_sse} {
            set best_sse $sse
            set best_vt $trial
        }
    }
    set low [expr {max(0.0, $best_vt - $cell)}]
    set high [expr {min($top, $best_vt + $cell)}]
    set ratio [expr {(sqrt(5.0) - 1) / 2}]
    for {set k 0} {$k < $golden} {incr k} {
        set a [expr {$high - $ratio * ($high - $low)}]
        set b [expr {$low + $ratio * ($high - $low)}]
        if {[lindex [log_fit $xs $ys $a] 2] < [lindex [log_fit $xs $ys $b] 2]} {
            set high $b
        } else {
            set low $a
        }
    }
    set vt [expr {($low + $high) / 2.0}]
    # a VT on the edge of the search is no bracketed minimum
    if {$vt < $cell || $vt > $top - $cell} {
        error "alpha-power fit: VT [format %.4f $vt] V lies within one scan cell of the search edge (0 to [format %.3f [lindex $xs 0]] V)"
    }
    lassign [log_fit $xs $ys $vt] intercept alpha sse
    return [dict create vt $vt alpha $alpha scale [expr {exp($intercept)}] \
        sse $sse points [llength $xs] first [lindex $xs 0] tangent $tangent]
}

# Threshold from the tangent at the largest transconductance, by central
# differences. A range that starts a margin above it stays clear of the
# subthreshold tail.
proc fit::tangent {vgs ids} {
    set best_gm 0.0
    set threshold {}
    for {set k 1} {$k < [llength $vgs] - 1} {incr k} {
        set gm [expr {([lindex $ids $k+1] - [lindex $ids $k-1])
                      / ([lindex $vgs $k+1] - [lindex $vgs $k-1])}]
        if {$gm > $best_gm} {
            set best_gm $gm
            set threshold [expr {[lindex $vgs $k] - [lindex $ids $k] / $gm}]
        }
    }
    if {$threshold eq ""} {
        error "alpha-power fit: the current never rises with VGS"
    }
    return [expr {max(0.0, $threshold)}]
}

# Mean of samples over an evenly spaced axis, by the trapezoid rule.
proc fit::trapezoid_mean {values} {
    set count [llength $values]
    if {$count < 2} {
        error "mean over an axis needs two or more values"
    }
    set sum [expr {([lindex $values 0] + [lindex $values end]) / 2.0}]
    foreach value [lrange $values 1 end-1] {
        set sum [expr {$sum + $value}]
    }
    return [expr {$sum / ($count - 1)}]
}

# ------------------------------------------------------------------------------
# Network parameters
# ------------------------------------------------------------------------------

# Splits a sweep into fitting steps (even half steps) and held-out midpoints.
proc fit::split_grid {grid currents} {
    set fitting {}
    set heldout {}
    set k 0
    foreach v $grid i $currents {
        if {$k % 2 == 0} {
            lappend fitting $v $i
        } else {
            lappend heldout $v $i
        }
        incr k
    }
    return [list $fitting $heldout]
}

# Shape first (VT, alpha), constants after, as eqs. (6.11) to (6.19) give them.
# VT is kept as a magnitude here and signed in parameters.
proc fit::shape {data vdd} {
    lassign [split_grid [dict get $data grid] [dict get $data gate]] fitting
    set vgs {}
    set ids {}
    foreach {v i} $fitting {
        lappend vgs $v
        lappend ids $i
    }
    return [alpha_power $vgs $ids $vdd]
}

proc fit::constants {type shape data vdd} {
    set vt [dict get $shape vt]
    set alpha [dict get $shape alpha]
    set id0 [lindex [dict get $data gate] end]
    set drain_end [lindex [dict get $data drain] end]
    if {abs($drain_end - $id0) > 1e-3 * abs($id0)} {
        error "network $type: ID at VGS = VDS = Vdd differs between sweeps ($id0 and $drain_end A)"
    }
    if {$id0 <= 0} {
        error "network $type: ID0 $id0 A is not positive"
    }
    set overdrive [expr {$vdd - $vt}]
    if {$overdrive <= 0} {
        error "network $type: VT $vt V is not below the supply"
    }

    # VD0 makes the law's mean current over VDS 0 to Vdd equal to SPICE's
    set mean [trapezoid_mean [dict get $data drain]]
    set vd0 [expr {2.0 * $vdd * (1.0 - $mean / $id0)}]
    if {$vd0 <= 0 || $vd0 >= $vdd} {
        error "network $type: VD0 $vd0 V is outside 0 to $vdd V"
    }
    set idr [dict get $data reverse]
    set vdr [dict get $data reverse_vds]
    if {$idr <= 0} {
        error "network $type: reverse current $idr A is not positive"
    }
    set ks [expr {$id0 / $overdrive ** $alpha}]
    set kt [expr {$id0 / ($vd0 * $overdrive ** ($alpha / 2.0))}]
    set kr [expr {$idr / ($vdr * $overdrive ** ($alpha / 2.0))}]
    set signed [expr {$type eq "n" ? $vt : -$vt}]
    return [dict create vt $signed alpha $alpha ks $ks kt $kt kr $kr vd0 $vd0 \
        id0 $id0 idr $idr vdr $vdr first_vgs [dict get $shape first] \
        tangent_vt [dict get $shape tangent]]
}

# ------------------------------------------------------------------------------
# Device law
# ------------------------------------------------------------------------------

# Forward current of eqs. (6.9) and (6.10) in magnitudes: overdrive is VGS - VTn
# or VSG + VTp, vds is VDS or VSD, both of the device's own forward sense.
proc fit::forward {parameters overdrive vds vdd} {
    if {$overdrive <= 0} {
        return 0.0
    }
    set alpha [dict get $parameters alpha]
    set full [expr {$vdd - abs([dict get $parameters vt])}]
    set knee [expr {[dict get $parameters vd0] * ($overdrive / $full) ** ($alpha / 2.0)}]
    if {$vds < $knee} {
        return [expr {[dict get $parameters kt] * $overdrive ** ($alpha / 2.0) * $vds}]
    }
    return [expr {[dict get $parameters ks] * $overdrive ** $alpha}]
}

proc fit::saturated {parameters overdrive vds vdd} {
    set alpha [dict get $parameters alpha]
    set full [expr {$vdd - abs([dict get $parameters vt])}]
    set knee [expr {[dict get $parameters vd0] * ($overdrive / $full) ** ($alpha / 2.0)}]
    return [expr {$vds >= $knee}]
}

# ------------------------------------------------------------------------------
# Fit check
# ------------------------------------------------------------------------------

# One held-out item: error of the law against SPICE, gated in saturation.
proc fit::item {type vgs vds spice model saturated} {
    variable bound_pct
    if {$spice <= 0} {
        error "network $type: SPICE current $spice A at VGS $vgs VDS $vds is not positive"
    }
    set error [expr {100.0 * ($model - $spice) / $spice}]
    set pass [expr {!$saturated || abs($error) <= $bound_pct}]
    return [dict create network $type vgs $vgs vds $vds spice $spice model $model \
        error_pct $error saturated $saturated pass $pass]
}

# Held-out points: VGS midpoints of the fitting steps at VDS = Vdd and Vdd / 2,
# from the fitted VT plus margin, which may lie below the fitting range.
proc fit::check {type parameters data vdd} {
    variable margin
    set vt [expr {abs([dict get $parameters vt])}]
    set first [expr {$vt + $margin}]
    set items {}
    foreach {sweep vds} [list gate $vdd half [expr {$vdd / 2.0}]] {
        lassign [split_grid [dict get $data grid] [dict get $data $sweep]] fitting heldout
        foreach {vgs spice} $heldout {
            if {$vgs < $first || $vgs > $vdd} {
                continue
            }
            set overdrive [expr {$vgs - $vt}]
            set model [forward $parameters $overdrive $vds $vdd]
            lappend items [item $type $vgs $vds $spice $model [saturated $parameters $overdrive $vds $vdd]]
        }
    }
    if {[llength $items] == 0} {
        error "network $type: no held-out point between the fitting steps"
    }
    return $items
}

# Worst gated item by magnitude of error, and the failures.
proc fit::judge {items} {
    set worst {}
    set failed {}
    foreach item $items {
        if {![dict exists $item error_pct] || ![string is double -strict [dict get $item error_pct]]} {
            error "fit check: garbled item '$item'"
        }
        if {![dict get $item pass]} {
            lappend failed $item
        }
        if {![dict get $item saturated]} {
            continue
        }
        if {$worst eq "" || abs([dict get $item error_pct]) > abs([dict get $worst error_pct])} {
            set worst $item
        }
    }
    if {$worst eq ""} {
        error "fit check: no held-out point in saturation"
    }
    return [dict create items [llength $items] failed [llength $failed] worst $worst \
        pass [expr {[llength $failed] == 0}]]
}

proc fit::csv {short items} {
    set lines [list "# $short.fit.csv : generated by \"tclsh exalt.tcl fit $short\"" \
        "network,vgs_v,vds_v,spice_ua,model_ua,error_pct,saturated,pass"]
    foreach item $items {
        lappend lines [format "%s,%.3f,%.3f,%.3f,%.3f,%.2f,%d,%d" [dict get $item network] \
            [dict get $item vgs] [dict get $item vds] [expr {[dict get $item spice] * 1e6}] \
            [expr {[dict get $item model] * 1e6}] [dict get $item error_pct] \
            [dict get $item saturated] [dict get $item pass]]
    }
    return "[join $lines \n]\n"
}

# ------------------------------------------------------------------------------
# Stage bench
# ------------------------------------------------------------------------------

# The cell with its stage input free and every other pin at the level of the
# first arc that the stage input drives. A stage whose output is a cell pin
# drives one clkinv_2, the next stage of figure 6.9 (b).
proc fit::bench {cell} {
    set name [dict get $cell name]
    set stage [dict get $cell stage]
    set input [dict get $stage input]
    set output [dict get $stage output]
    set initial {}
    dict for {id arc} [dict get $cell arcs] {
        if {[dict get $arc related] eq $input} {
            set initial [dict get [lindex [dict values [dict get $arc variants]] 0] initial]
            break
        }
    }
    if {$initial eq ""} {
        error "[cells::short $name]: no arc is driven by the stage input $input"
    }
    set ports [deck::ports $name]
    set subckts [list [deck::subckt $name]]
    set instances [list [deck::instance xdut $name {}]]
    set groups [list [dict create instance xdut devices [devices [deck::subckt $name]] \
        output $output input $input]]
    if {$output in $ports} {
        set net [string tolower $output]
        set load sky130_fd_sc_hd__clkinv_2
        if {$load ne $name} {
            lappend subckts [deck::subckt $load]
        }
        lappend instances [deck::instance xload $load [dict create A $net Y next]]
        lappend groups [dict create instance xload devices [devices [deck::subckt $load]] \
            output A input {}]
    } else {
        set net xdut.[string tolower $output]
    }
    set statics {}
    dict for {pin level} $initial {
        if {$pin ne $input} {
            lappend statics [format "v%s %s vgnd %g" [string tolower $pin] [string tolower $pin] \
                [expr {$level * $deck::vdd}]]
        }
    }
    if {[dict get $initial $input] != 0} {
        error "[cells::short $name]: the stage input $input must start low"
    }
    return [dict create subckts [join $subckts \n] instances [join $instances \n] \
        statics $statics input [string tolower $input] output $net groups $groups]
}

# Capacitance terms on the stage output, as (category sign vector) triples.
# Each device contributes its own output-node charge derivatives, so the
# categories add up to the node's total capacitance Ct.
proc fit::capacitance_terms {groups} {
    set terms {}
    foreach group $groups {
        set output [dict get $group output]
        set input [dict get $group input]
        foreach device [dict get $group devices] {
            set type [dict get $device type]
            set path [mosfet [dict get $group instance].[string tolower [dict get $device name]] \
                [dict get $device model]]
            set on_gate [expr {[dict get $device g] eq $output}]
            set on_drain [expr {[dict get $device d] eq $output}]
            set on_source [expr {[dict get $device s] eq $output}]
            if {$on_gate + $on_drain + $on_source == 0} {
                continue
            }
            if {$on_gate + $on_drain + $on_source > 1} {
                error "device [dict get $device name] has two terminals on $output"
            }
            set own [expr {$type eq "n" ? "cdbn" : "cdbp"}]
            if {$on_gate} {
                set load [expr {$type eq "n" ? "cl2" : "cl1"}]
                foreach quantity {cgg cgso cgdo cgbo} {
                    lappend terms [list $load + "@$path\[$quantity\]"]
                }
                continue
            }
            if {$on_drain} {
                lassign {cdd capbd cgdo cdg} self junction overlap coupling
            } else {
                lassign {css capbs cgso csg} self junction overlap coupling
            }
            if {[dict get $device g] eq $input} {
                # the part that couples to the input is CM, the rest faces the rails
                lappend terms [list cm - "@$path\[$coupling\]"] [list cm + "@$path\[$overlap\]"]
                lappend terms [list $own + "@$path\[$self\]"] [list $own + "@$path\[$junction\]"] \
                    [list $own + "@$path\[$coupling\]"]
            } else {
                foreach quantity [list $self $junction $overlap] {
                    lappend terms [list $own + "@$path\[$quantity\]"]
                }
            }
        }
    }
    return $terms
}

# ------------------------------------------------------------------------------
# Capacitance deck
# ------------------------------------------------------------------------------

# Start times of both input edges, keyed by the output edge they produce. The
# input rises first (output fall), then falls (output rise).
proc fit::edges {slew} {
    variable window
    variable settle
    set swing [deck::full_swing $slew]
    set up $settle
    set down [expr {$up + $swing + $window}]
    return [dict create swing $swing fall $up rise $down stop [expr {$down + $swing + $window}]]
}

proc fit::ramp {net slew} {
    set vdd $deck::vdd
    set times [edges $slew]
    set swing [dict get $times swing]
    set up [dict get $times fall]
    set down [dict get $times rise]
    set points [list 0 0 $up 0 [expr {$up + $swing}] $vdd $down $vdd [expr {$down + $swing}] 0]
    set words {}
    foreach value $points {
        lappend words [util::spice_number $value]
    }
    return "v$net $net vgnd pwl([join $words])"
}

# Ten evenly spaced sample times inside [from, to].
proc fit::sample_times {from to} {
    variable samples
    set times {}
    for {set k 0} {$k < $samples} {incr k} {
        lappend times [expr {$from + ($k + 0.5) * ($to - $from) / $samples}]
    }
    return $times
}

# Region 1 ends when the switching device turns on (eq. 6.23 without noise),
# region 2 with the input ramp and region 3 at the output's 50 % crossing,
# which the deck measures before it places the region 3 samples.
proc fit::caps_job {cell parameters slew} {
    variable samples
    set name [dict get $cell name]
    set bench [bench $cell]
    set vdd $deck::vdd
    set times [edges $slew]
    set swing [dict get $times swing]
    set step [deck::max_step $slew]
    set stop [deck::stop_time [dict get $times stop] $step]
    set input [dict get $bench input]
    set output [dict get $bench output]
    set middle [format %.6g [expr {0.5 * $vdd}]]
    set terms [capacitance_terms [dict get $bench groups]]

    set vectors [list "v($input)" "v($output)"]
    foreach term $terms {
        lappend vectors [lindex $term 2]
    }
    set control [list "save [join [lsort -unique $vectors]]" \
        "tran [util::spice_number $step] [util::spice_number $stop] 0 [util::spice_number $step]"]
    foreach category {cm cdbn cdbp cl1 cl2} {
        lappend control "let cap_$category = 0 * v($output)"
    }
    foreach term $terms {
        lassign $term category sign vector
        lappend control "let cap_$category = cap_$category $sign $vector"
    }

    set expect {}
    set echo {}
    foreach edge {fall rise} {
        set start [dict get $times $edge]
        set direction [expr {$edge eq "fall" ? "rise" : "fall"}]
        lassign [deck::input_lines $input $direction $start _$edge] lines names
        lappend control {*}$lines
        lappend expect {*}$names
        dict set echo sin_$edge $slew
        lappend control "meas tran vstart_$edge find v($output) at=[util::spice_number $start]" \
            "meas tran tend_$edge when v($output)=$middle $edge=1 td=[util::spice_number $start]"
        lappend expect vstart_$edge tend_$edge

        set vt [expr {abs([dict get $parameters [expr {$edge eq "fall" ? "n" : "p"}] vt])}]
        set on [expr {$start + $vt / $vdd * $swing}]
        set end [expr {$start + $swing}]
        set region 0
        foreach {from to} [list $start $on $on $end] {
            incr region
            set k 0
            foreach time [sample_times $from $to] {
                foreach category {cm cdbn cdbp cl1 cl2} {
                    set measure c_${category}_${edge}_r${region}_k$k
                    lappend control "meas tran $measure find cap_$category at=[util::spice_number $time]"
                    lappend expect $measure
                }
                incr k
            }
        }
        for {set k 0} {$k < $samples} {incr k} {
            set fraction [format %.6g [expr {($k + 0.5) / $samples}]]
            lappend control "let at_${edge}_k$k = [util::spice_number $end] + (tend_$edge - [util::spice_number $end]) * $fraction"
            foreach category {cm cdbn cdbp cl1 cl2} {
                set measure c_${category}_${edge}_r3_k$k
                lappend control "meas tran $measure find cap_$category at=\$&at_${edge}_k$k"
                lappend expect $measure
            }
        }
    }

    set sources [concat [dict get $bench statics] [list [ramp $input $slew]]]
    set fields [dict merge [deck::common] [dict create cell $name \
        subckts [dict get $bench subckts] sources [join $sources \n] \
        instances [dict get $bench instances] points [join $control \n]]]
    set text [deck::fill bias_caps.sp $fields]
    return [pool::job "[cells::short $name] bias capacitances" $text $expect echo $echo \
        steps [expr {round($stop / $step)}]]
}

# Region averages per output edge. Ct is the sum of the five categories.
proc fit::caps_read {values slew} {
    variable samples
    set vdd $deck::vdd
    set times [edges $slew]
    set swing [dict get $times swing]
    set result {}
    foreach edge {fall rise} {
        foreach name [list vstart_$edge tend_$edge] {
            if {![dict exists $values $name]} {
                error "capacitance run has no $name"
            }
        }
        set start [dict get $times $edge]
        set level [dict get $values vstart_$edge]
        if {$edge eq "fall" && $level < 0.9 * $vdd || $edge eq "rise" && $level > 0.1 * $vdd} {
            error "stage output starts at $level V before its $edge edge"
        }
        set tend [expr {[dict get $values tend_$edge] - $start}]
        if {$tend <= $swing} {
            error "stage output crosses half supply at [format %.2f [expr {$tend * 1e12}]] ps, inside the [format %.2f [expr {$swing * 1e12}]] ps input ramp, so region 3 does not exist at slew $slew s"
        }
        dict set result $edge tau $swing
        dict set result $edge tend $tend
        dict set result $edge slew $slew
        foreach region {1 2 3} {
            set total 0.0
            foreach category {cm cdbn cdbp cl1 cl2} {
                set sum 0.0
                for {set k 0} {$k < $samples} {incr k} {
                    set name c_${category}_${edge}_r${region}_k$k
                    if {![dict exists $values $name]} {
                        error "capacitance run has no $name"
                    }
                    set sum [expr {$sum + [dict get $values $name]}]
                }
                set mean [expr {$sum / $samples}]
                dict set result $edge regions $region $category $mean
                set total [expr {$total + $mean}]
            }
            if {$total <= 0} {
                error "region $region of the $edge edge has total capacitance $total F"
            }
            dict set result $edge regions $region ct $total
        }
    }
    return $result
}

# ------------------------------------------------------------------------------
# Stage
# ------------------------------------------------------------------------------

proc fit::run {short} {
    set cell [cells::load $short]
    deck::configure [kit::header]
    set name [dict get $cell name]
    set vdd $deck::vdd
    set stage [dict get $cell stage]
    set networks [networks [devices [deck::subckt $name]] $stage]

    set outcome [lindex [pool::run [list [iv_job $name $networks $stage]]] 0]
    set data [iv_data [dict get $outcome values] $vdd]
    util::write_dict [util::build fit $short.iv.tcl] [dict create cell $name \
        generated "tclsh exalt.tcl fit $short" networks $data]

    # shapes of both networks first, constants from them after
    set shapes {}
    foreach type {n p} {
        dict set shapes $type [shape [dict get $data $type] $vdd]
    }
    set parameters {}
    set items {}
    foreach type {n p} {
        set fitted [constants $type [dict get $shapes $type] [dict get $data $type] $vdd]
        dict set fitted width [dict get $networks $type width]
        dict set fitted points [dict get $shapes $type points]
        set fitted_devices {}
        foreach device [dict get $networks $type devices] {
            lappend fitted_devices [dict filter $device key name model d g s w l]
        }
        dict set fitted devices $fitted_devices
        dict set parameters $type $fitted
        lappend items {*}[check $type $fitted [dict get $data $type] $vdd]
    }
    set verdict [judge $items]

    lassign [kit::arc_index $name [dict get $stage input] [first_output $cell]] slews
    set slew [lindex $slews 0]
    set outcome [lindex [pool::run [list [caps_job $cell $parameters $slew]]] 0]
    set capacitance [caps_read [dict get $outcome values] $slew]

    set command "tclsh exalt.tcl fit $short"
    set result [dict create cell $name generated $command stage $stage vdd $vdd \
        networks $parameters capacitance $capacitance \
        check [dict create items [dict get $verdict items] failed [dict get $verdict failed] \
            worst [dict get $verdict worst] bound_pct $fit::bound_pct] \
        pass [dict get $verdict pass]]
    util::write_dict [util::build fit $short.tcl] $result
    util::spit [util::build check $short.fit.csv] [csv $short $items]

    set worst [dict get $verdict worst]
    util::say [format "%s: fit n VT %.3f V alpha %.3f, p VT %.3f V alpha %.3f, worst held-out error %.2f %% (%s at VGS %.3f V VDS %.3f V)" \
        $short [dict get $parameters n vt] [dict get $parameters n alpha] \
        [dict get $parameters p vt] [dict get $parameters p alpha] \
        [dict get $worst error_pct] [dict get $worst network] [dict get $worst vgs] [dict get $worst vds]]
    # the law has no drain-voltage term, so known misses stand on the pending
    # list by group and only an unlisted miss stops the stage
    set unlisted [unlisted $short $items [check::pending_rows]]
    if {[llength $unlisted]} {
        error "$short: [llength $unlisted] held-out bias points miss the $fit::bound_pct % fit bound and stand on no pending row: [check::grouped $unlisted]"
    }
    if {![dict get $verdict pass]} {
        util::say "$short: [dict get $verdict failed] of [dict get $verdict items] held-out bias points miss the $fit::bound_pct % fit bound, each under its pending row"
    }
    return $result
}

# Names of the failed items that no pending row lists.
proc fit::unlisted {short items rows} {
    set names {}
    foreach item $items {
        if {[dict get $item pass]} {
            continue
        }
        set name [item_name $short $item]
        if {![check::listed_item $rows $name]} {
            lappend names $name
        }
    }
    return $names
}

proc fit::item_name {short item} {
    return [format "fit/%s/%s/vds_%.3f/vgs_%.3f" $short [dict get $item network] [dict get $item vds] [dict get $item vgs]]
}

proc fit::first_output {cell} {
    set input [dict get $cell stage input]
    dict for {id arc} [dict get $cell arcs] {
        if {[dict get $arc related] eq $input} {
            return [dict get $arc output]
        }
    }
    error "no arc is driven by $input"
}
