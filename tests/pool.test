# ==============================================================================
# pool.test : ngspice output parsing, cache and run limit
# ==============================================================================

package require tcltest 2.5
namespace import ::tcltest::*
package require exalt::pool

# ngspice is a project requirement, so a missing one fails here rather than skips
test pool-0.1 {ngspice is installed} -body {
    expr {[auto_execok ngspice] ne ""}
} -result 1
testConstraint ngspice [expr {[auto_execok ngspice] ne ""}]

set scratch [makeDirectory pool_build]
set ::env(EXALT_BUILD) $scratch

proc sample_job {args} {
    return [pool::job sample "* sample\n" {t50_p0 cl_p0} {*}$args]
}

# ------------------------------------------------------------------------------
# Parsing
# ------------------------------------------------------------------------------

test pool-1.1 {values and echo are read} -body {
    set text "t50_p0              =  1.154195e-09\ncl_p0 = 1.000000e-14\n"
    dict get [pool::parse $text [sample_job echo {cl_p0 1e-14}] 0] values
} -result {t50_p0 1.154195e-09 cl_p0 1.000000e-14}

test pool-1.2 {a missing measurement fails} -body {
    pool::parse "cl_p0 = 1e-14\n" [sample_job] 0
} -returnCodes error -match glob -result {*t50_p0 is missing*}

test pool-1.3 {an error line fails even with every value present} -body {
    pool::parse "t50_p0 = 1e-9\ncl_p0 = 1e-14\nError: no such vector v(q)\n" [sample_job] 0
} -returnCodes error -match glob -result {*no such vector*}

test pool-1.4 {a failed optional measurement is recorded as absent} -body {
    set text "Error: measure  t50_p0  when(WHEN) : out of interval\n meas tran t50_p0 when v(y)=0.9 rise=1 failed!\ncl_p0 = 1e-14\n"
    dict get [pool::parse $text [sample_job optional t50_p0] 0] absent
} -result t50_p0

test pool-1.5 {a failed measurement that is not optional fails} -body {
    set text "Error: measure  t50_p0  when(WHEN) : out of interval\ncl_p0 = 1e-14\n"
    pool::parse $text [sample_job] 0
} -returnCodes error -match glob -result {*out of interval*}

test pool-1.6 {a garbled value fails} -body {
    pool::parse "t50_p0 = nan\ncl_p0 = 1e-14\n" [sample_job] 0
} -returnCodes error -match glob -result {*unparsed value*}

test pool-1.7 {a non-zero exit fails} -body {
    pool::parse "t50_p0 = 1e-9\ncl_p0 = 1e-14\n" [sample_job] 1
} -returnCodes error -match glob -result {*exited with status 1*}

test pool-1.7b {a run ended by a signal names the signal} -body {
    pool::parse "t50_p0 = 1e-9\ncl_p0 = 1e-14\n" [sample_job] "signal SIGKILL"
} -returnCodes error -match glob -result {*ended by signal SIGKILL*}

test pool-1.7c {exit codes and signals read from the error code} -body {
    list [pool::exit_status {CHILDSTATUS 4711 3} "child process exited abnormally"] \
        [pool::exit_status {CHILDKILLED 4711 SIGTERM {software termination signal}} "child killed"] \
        [pool::exit_status {POSIX EPIPE {broken pipe}} "broken pipe"]
} -result {3 {signal SIGTERM} {error: broken pipe}}

test pool-1.7d {an unreadable exit fails} -body {
    pool::parse "t50_p0 = 1e-9\ncl_p0 = 1e-14\n" [sample_job] "error: broken pipe"
} -returnCodes error -match glob -result {*did not exit cleanly, error: broken pipe*}

test pool-1.8 {an echo just past the tolerance fails} -body {
    pool::parse "t50_p0 = 1e-9\ncl_p0 = 1.0011e-14\n" [sample_job echo {cl_p0 1e-14}] 0
} -returnCodes error -match glob -result {*echo cl_p0 is 1.0011e-14*}

test pool-1.9 {an echo just inside the tolerance passes} -body {
    dict get [pool::parse "t50_p0 = 1e-9\ncl_p0 = 1.0009e-14\n" [sample_job echo {cl_p0 1e-14}] 0] values cl_p0
} -result 1.0009e-14

test pool-1.10 {an aborted transient fails} -body {
    pool::parse "t50_p0 = 1e-9\ncl_p0 = 1e-14\ntran simulation(s) aborted\n" [sample_job] 0
} -returnCodes error -match glob -result {*aborted*}

test pool-1.11 {a job field that does not exist is refused} -body {
    pool::job sample "* sample" {} window 3
} -returnCodes error -result {unknown job field window}

# ------------------------------------------------------------------------------
# Running, cache and limit
# ------------------------------------------------------------------------------

set deck {* pool test rc divider
vin in 0 1.0
r1 in out 1k
r2 out 0 3k
.control
op
let vout_p0 = v(out)
print vout_p0
.endc
.end
}

# Cache entries written here stand for decks that ran before.
proc entry {job text} {
    set path [pool::cache_path [pool::key [dict get $job deck]]]
    file mkdir [file dirname $path]
    util::spit $path $text
    return $path
}

test pool-3.1 {a cache entry cut short names itself and its deck} -body {
    set job [pool::job short "* short entry\n" {vout_p0}]
    set path [entry $job "values \{vout_p0 7.5e-01"]
    catch {pool::run [list $job]} message
    list [string match "pool: cache entry $path of short cannot be read*delete it to run the deck again" $message]
} -result 1

test pool-3.2 {a cache entry without one measurement is checked as a fresh result} -body {
    set job [pool::job lacking "* lacking entry\n" {vout_p0 vref_p0} echo {vref_p0 1.0}]
    set path [entry $job "values {vout_p0 7.5e-01 vref_p0 1.0} absent {}"]
    set good [dict get [lindex [pool::run [list $job]] 0] values vout_p0]
    entry $job "values {vref_p0 1.0} absent {}"
    catch {pool::run [list $job]} missing
    entry $job "values {vout_p0 7.5e-01 vref_p0 1.2} absent {}"
    catch {pool::run [list $job]} echo
    entry $job "values {vout_p0 7.5e-01 vref_p0 1.0} absent {vout_p0}"
    catch {pool::run [list $job]} absent
    list $good [string match "pool: cache entry $path of lacking is short or garbled*measurement vout_p0 is missing" $missing] \
        [string match "*echo vref_p0 is 1.2, requested 1.0" $echo] \
        [string match "*measurement vout_p0 is absent but not optional" $absent]
} -result {7.5e-01 1 1 1}

test pool-3.2b {an empty entry and an entry whose absent names are no list are named} -body {
    set job [pool::job empty "* empty entry\n" {vout_p0}]
    set path [entry $job ""]
    catch {pool::run [list $job]} empty
    entry $job {values {vout_p0 7.5e-01} absent "{a}b"}
    catch {pool::run [list $job]} absent
    list [string match "pool: cache entry $path of empty is short or garbled*" $empty] \
        [string match "pool: cache entry $path of empty * garbled*" $absent]
} -result {1 1}

test pool-3.3 {a batch served wholly from the cache says so} -body {
    set job [pool::job served "* served entry\n" {vout_p0}]
    entry $job "values {vout_p0 7.5e-01} absent {}"
    pool::run [list $job $job]
} -errorOutput "exalt: pool: 2 decks, all from the cache\n" -match glob -result *

test pool-2.1 {a deck runs and the second run is a cache hit} -constraints ngspice -body {
    set job [pool::job rc $deck vout_p0]
    set first [lindex [pool::run [list $job]] 0]
    set before [dict get [pool::counts] cached]
    set second [lindex [pool::run [list $job]] 0]
    list [dict get $first values vout_p0] [expr {[dict get [pool::counts] cached] - $before}] \
        [expr {[dict get $first key] eq [dict get $second key]}]
} -result {7.500000e-01 1 1}

test pool-2.2 {a changed option is a cache miss} -constraints ngspice -body {
    set other [string map {".control" ".option reltol=1e-4\n.control"} $deck]
    expr {[pool::key $deck] ne [pool::key $other]}
} -result 1

test pool-2.3 {a plan just past the step limit is refused before running} -constraints ngspice -body {
    set pool::spent 0
    pool::configure -limit 99
    set job [pool::job rc2 "$deck* two\n" vout_p0 steps 100]
    set code [catch {pool::run [list $job]} message]
    pool::configure -limit {}
    list $code $message
} -result {1 {pool: 1 decks plan 100 transient steps, which with 0 already run passes the limit of 99}}

test pool-2.4 {a plan just under the limit runs} -constraints ngspice -body {
    set pool::spent 0
    pool::configure -limit 100
    set job [pool::job rc3 "$deck* three\n" vout_p0 steps 100]
    set result [lindex [pool::run [list $job]] 0]
    pool::configure -limit {}
    dict get $result values vout_p0
} -result 7.500000e-01

test pool-2.5 {a failed deck names itself and gets no cache entry} -constraints ngspice -body {
    set broken [string map {"print vout_p0" "print v(nosuchnode)"} $deck]
    set job [pool::job broken $broken vout_p0]
    set code [catch {pool::run [list $job]} message]
    list $code [string match "*broken:*" $message] [file exists [pool::cache_path [pool::key $broken]]]
} -result {1 1 0}

test pool-2.5b {earlier batches count against the limit} -constraints ngspice -body {
    set pool::spent 60
    pool::configure -limit 100
    set job [pool::job rc4 "$deck* four\n" vout_p0 steps 41]
    set code [catch {pool::run [list $job]} message]
    pool::configure -limit {}
    set pool::spent 0
    list $code [string match "*with 60 already run*" $message]
} -result {1 1}

test pool-2.6 {a worker count that is no number is refused} -body {
    set ::env(EXALT_WORKERS) two
    set code [catch {pool::workers} message]
    unset ::env(EXALT_WORKERS)
    list $code $message
} -result {1 {EXALT_WORKERS must be a positive count, not 'two'}}

test pool-2.7 {worker-seconds count the time each deck runs} -constraints ngspice -body {
    pool::configure -command {sh -c {sleep 0.4; exec ngspice -b "$0"}}
    set job [pool::job rc5 "$deck* five\n" vout_p0]
    pool::run [list $job]
    pool::configure -command {ngspice -b}
    expr {$pool::busy >= 0.4 && $pool::busy < 10}
} -result 1

test pool-2.8 {a child killed by a signal is reported by the signal's name} -constraints ngspice -body {
    pool::configure -command {sh -c {kill -KILL $$}}
    set job [pool::job killed "$deck* killed\n" vout_p0]
    set code [catch {pool::run [list $job]} message]
    pool::configure -command {ngspice -b}
    list $code [string match "*killed: *ended by signal SIGKILL*" $message] \
        [string match "*status*" $message] [file exists [pool::cache_path [pool::key "$deck* killed\n"]]]
} -result {1 1 0 0}

unset ::env(EXALT_BUILD)
cleanupTests
