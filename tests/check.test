# ==============================================================================
# check.test : own gates over read-back status and the pending list
# ==============================================================================

package require tcltest 2.5
namespace import ::tcltest::*
package require exalt::check

set scratch [makeDirectory check_build]
set ::env(EXALT_BUILD) $scratch

proc put_status {short pass failed} {
    util::write_dict [util::build check $short.status] [dict create cell $short pass $pass \
        nldm [dict create items 10 failed $failed worst_ratio 1.2 worst x] \
        ecsm [dict create items 10 failed {} worst_ratio 0.5 worst y] \
        constraints [dict create items 4 failed {} worst_ratio 0.3 worst z]]
}

set rows [dict create study:miss:* wildcard "study:miss:dfxtp_1/CLK_Q/fall/delay" "6.1 % at 1.5 ns" \
    "study:miss:dfxtp_1/CLK_Q" "left out, 4 misses"]

test check-1.1 {a narrowed row lists its cell} -body {
    check::listed $rows study:miss:dfxtp_1
} -result 1

test check-1.2 {the bare wildcard row lists nothing} -body {
    check::listed $rows study:miss:clkinv_2
} -result 0

test check-1.3 {a passing cell in the library holds} -body {
    put_status clkinv_2 1 {}
    check::cells clkinv_2 $rows {included clkinv_2 left_out {}}
} -result {}

test check-1.4 {a passing cell missing from the library fails} -body {
    put_status clkinv_2 1 {}
    llength [check::cells clkinv_2 $rows {included {} left_out clkinv_2}]
} -result 1

test check-1.5 {a missing cell in the library fails} -body {
    put_status clkinv_2 0 {clkinv_2/A_Y/fall/delay/1ns/0.1pF}
    string match "*is in the library*" [check::cells clkinv_2 $rows {included clkinv_2 left_out {}}]
} -result 1

test check-1.6 {a missing cell left out and listed by name holds} -body {
    put_status dfxtp_1 0 {dfxtp_1/CLK_Q/fall/delay/1ns/0.1pF}
    check::cells dfxtp_1 $rows {included {} left_out dfxtp_1}
} -result {}

test check-1.7 {a missing cell left out without its own row fails} -body {
    put_status clkinv_2 0 {clkinv_2/A_Y/fall/delay/1ns/0.1pF}
    string match "*has no study:miss:clkinv_2 row*" [check::cells clkinv_2 $rows {included {} left_out clkinv_2}]
} -result 1

test check-1.7b {misses are grouped by arc, edge and quantity} -body {
    check::grouped {c/A_Y/rise/order/1ns/0.1pF c/A_Y/rise/order/2ns/0.1pF c/A_Y/fall/delay/1ns/0.1pF}
} -result {c/A_Y/rise/order (2 points), c/A_Y/fall/delay (1 points)}

test check-1.12 {a left-out arc listed under its own row holds} -body {
    put_status dfxtp_1 1 {}
    set status [util::read_dict [util::build check dfxtp_1.status]]
    dict set status left_out CLK_Q {misses 4 worst {}}
    util::write_dict [util::build check dfxtp_1.status] $status
    check::cells dfxtp_1 $rows {included dfxtp_1 left_out {}}
} -result {}

test check-1.13 {a left-out arc with no row of its own fails} -body {
    put_status clkinv_2 1 {}
    set status [util::read_dict [util::build check clkinv_2.status]]
    dict set status left_out A_Y {misses 4 worst {}}
    util::write_dict [util::build check clkinv_2.status] $status
    check::cells clkinv_2 $rows {included clkinv_2 left_out {}}
} -result {{clkinv_2 A_Y is left out for 4 held-out misses and has no study:miss:clkinv_2/A_Y row}}

test check-1.14 {a jitter method row does not list a left-out arc or cell} -body {
    put_status clkinv_2 1 {}
    set status [util::read_dict [util::build check clkinv_2.status]]
    dict set status left_out A_Y {misses 4 worst {}}
    util::write_dict [util::build check clkinv_2.status] $status
    set jitter_rows [dict create study:miss:jitter/clkinv_2/A_Y/fall/closed_form_sigma_ps "1.731 ps"]
    list [check::cells clkinv_2 $jitter_rows {included clkinv_2 left_out {}}] \
        [check::listed $jitter_rows study:miss:clkinv_2]
} -result {{{clkinv_2 A_Y is left out for 4 held-out misses and has no study:miss:clkinv_2/A_Y row}} 0}

test check-1.8 {a cell with no status fails} -body {
    check::cells dlxtp_1 $rows {included {} left_out {}}
} -returnCodes error -match glob -result {dlxtp_1 has no read-back status*}

test check-1.9 {a garbled status fails} -body {
    util::spit [util::build check sdfxtp_1.status] "cell \{unbalanced"
    check::cells sdfxtp_1 $rows {included {} left_out {}}
} -returnCodes error -match glob -result {garbled dictionary*}

test check-1.14 {a status without its constraint part fails} -body {
    put_status dlxtp_1 1 {}
    set status [util::read_dict [util::build check dlxtp_1.status]]
    util::write_dict [util::build check dlxtp_1.status] [dict remove $status constraints]
    check::status dlxtp_1
} -returnCodes error -result {the read-back status of dlxtp_1 has no constraints part}

test check-1.15 {a constraint miss keeps a cell in the library from passing} -body {
    put_status dfxtp_1 0 {}
    set status [util::read_dict [util::build check dfxtp_1.status]]
    dict set status constraints failed {dfxtp_1/D_hold/rise/0.255ns/0.255ns}
    util::write_dict [util::build check dfxtp_1.status] $status
    check::cells dfxtp_1 $rows {included dfxtp_1 left_out {}}
} -result {{dfxtp_1 misses 1 read-back items but is in the library: dfxtp_1/D_hold/rise/0.255ns (1 points)}}

test check-1.10 {the pending list is read by key, comments and blanks skipped} -body {
    set path [makeFile "# key reason\n\nstudy:pool   not built yet\nexalt:faults:*  a fault\n" pending]
    dict keys [check::pending_rows $path]
} -result {study:pool exalt:faults:*}

test check-1.11 {a missing pending list fails} -body {
    check::pending_rows [file join $scratch no_pending]
} -returnCodes error -match glob -result {missing pending list*}

# ------------------------------------------------------------------------------
# Accuracy gates on the pending list
# ------------------------------------------------------------------------------

set probes [check::gate_probes {clkinv_2 dfrtp_4}]

test check-3.1 {a left-out arc, a fit point and a next-release row stand} -body {
    check::gate_rows [dict create study:miss:dfrtp_4/RESET_B_Q "left out" \
        study:miss:fit/clkinv_2/p/vds_1.800/vgs_1.275 "-5.10 %" next:jitter:moment-matched "not built"] $probes
} -result {}

test check-3.2 {a row that reaches a held-out item fails} -body {
    check::gate_rows [dict create study:miss:clkinv_2/A_Y/fall/* "6 %"] $probes
} -result {{pending row study:miss:clkinv_2/A_Y/fall/* stands for an accuracy gate (study:miss:clkinv_2/A_Y/fall/delay/1ns/0.01pF)}}

test check-3.3 {jitter, playback and path rows fail} -body {
    llength [check::gate_rows [dict create study:miss:dfrtp_4/CLK_Q/rise/sigma_ps a \
        study:playback:clkinv_2 b study:paths c study:miss:dfrtp_4/RESET_B_Q/fall/residual_pct d] $probes]
} -result 4

test check-3.7 {a jitter slope row fails, small-signal and closed-form rows stand} -body {
    check::gate_rows [dict create study:miss:clkinv_2/A_Y/fall/slope_dg_ps_per_v a \
        study:miss:clkinv_2/A_Y/rise/small_signal_sigma_ps b \
        study:miss:clkinv_2/A_Y/stage_fall/closed_form_sigma_ps c] $probes
} -result {{pending row study:miss:clkinv_2/A_Y/fall/slope_dg_ps_per_v stands for an accuracy gate (study:miss:clkinv_2/A_Y/fall/slope_dg_ps_per_v)}}

test check-3.4 {the bare wildcard stands for every gate} -body {
    llength [check::gate_rows [dict create study:miss:* wildcard] $probes]
} -result 1

test check-3.6 {a left-out constraint stands, a row reaching its held-out items fails} -body {
    set probes [check::gate_probes {dfxtp_1}]
    list [check::gate_rows [dict create study:miss:dfxtp_1/D_hold "left out"] $probes] \
        [llength [check::gate_rows [dict create study:miss:dfxtp_1/D_hold/rise/* "6 %"] $probes]]
} -result {{} 1}

test check-3.5 {an unknown cell fails} -body {
    check::gate_probes {nocell}
} -returnCodes error -match glob -result *nocell*

# ------------------------------------------------------------------------------
# Tools reading written files
# ------------------------------------------------------------------------------

test check-2.1 {a clean written case reads with no warning} -body {
    check::readable [list [file join [file dirname [info script]] cases receiver_inv.lib]]
} -result {}

# the read-back case times Y from a pin A it never declares
test check-2.2 {a library that makes OpenSTA warn fails} -body {
    set failures [check::readable [list [file join [file dirname [info script]] cases validate_inv.lib]]]
    string match "*port A not found*" $failures
} -result 1

test check-2.3 {a missing file fails} -body {
    check::readable [list [file join $scratch no_such.lib]]
} -match glob -result {{*no_such.lib is missing}}

test check-2.4 {warning and error lines are picked out, in any case} -body {
    util::complaints "read ok\nWarning: x\nan ERROR here\nfine"
} -result {{Warning: x} {an ERROR here}}

unset ::env(EXALT_BUILD)
cleanupTests
