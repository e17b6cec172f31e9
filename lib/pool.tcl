# ==============================================================================
# pool.tcl : ngspice job pool with deck cache
# ==============================================================================

package require Tcl 8.6
package require sha256
package require exalt::util
package provide exalt::pool 1.0

namespace eval pool {
    variable workers  2
    variable command  {ngspice -b}
    variable limit    {}
    variable version  {}
    variable queue    {}
    variable active   {}
    variable results  {}
    variable failures {}
    variable wake     0
    variable counts   {ran 0 cached 0}
    variable spent    0
    variable busy     0.0
}

# ------------------------------------------------------------------------------
# Settings
# ------------------------------------------------------------------------------

# The step limit comes from the make target, so CI stays bounded by a count.
proc pool::configure {args} {
    variable workers
    variable command
    variable limit
    foreach {option value} $args {
        switch -- $option {
            -workers { set workers $value }
            -command { set command $value }
            -limit   { set limit $value }
            default  { error "unknown pool option $option" }
        }
    }
}

proc pool::workers {} {
    variable workers
    if {[info exists ::env(EXALT_WORKERS)] && $::env(EXALT_WORKERS) ne ""} {
        if {![string is integer -strict $::env(EXALT_WORKERS)] || $::env(EXALT_WORKERS) < 1} {
            error "EXALT_WORKERS must be a positive count, not '$::env(EXALT_WORKERS)'"
        }
        return $::env(EXALT_WORKERS)
    }
    return $workers
}

# Each process gets its own run folders, so stages running side by side never
# share a deck file.
proc pool::folder {worker} {
    return [util::build runs p[pid] worker$worker]
}

proc pool::limit {} {
    variable limit
    if {$limit ne ""} {
        return $limit
    }
    if {[info exists ::env(EXALT_STEP_LIMIT)] && $::env(EXALT_STEP_LIMIT) ne ""} {
        return $::env(EXALT_STEP_LIMIT)
    }
    return {}
}

proc pool::version {} {
    variable version
    variable command
    if {$version ne ""} {
        return $version
    }
    if {[catch {exec {*}[lindex $command 0] --version 2>@1} text]} {
        error "ngspice does not run: $text"
    }
    foreach line [split $text \n] {
        if {[regexp {ngspice-\S+} $line]} {
            set version [string trim $line "* "]
            return $version
        }
    }
    error "ngspice gave no version line"
}

proc pool::key {deck} {
    return [sha2::sha256 -hex "[version]\n$deck"]
}

# ------------------------------------------------------------------------------
# Jobs
# ------------------------------------------------------------------------------

# A job is a dict:
#   name      deck name for messages
#   deck      full deck text
#   expect    every measurement name the deck must print
#   optional  names that ngspice may legitimately leave out
#   echo      name -> requested value, compared with what the deck printed
#   steps     planned transient steps (window over maximum step, summed)
proc pool::job {name deck expect args} {
    set job [dict create name $name deck $deck expect $expect optional {} echo {} steps 0]
    foreach {key value} $args {
        if {$key ni {optional echo steps}} {
            error "unknown job field $key"
        }
        dict set job $key $value
    }
    return $job
}

proc pool::cache_path {key} {
    return [util::build cache [string range $key 0 1] $key]
}

proc pool::cached {key} {
    set path [cache_path $key]
    if {![file exists $path]} {
        return {}
    }
    return [util::read_dict $path]
}

# A cache hit is held to every check of a fresh result, and a bad entry is
# named with its deck, since deleting it is the way to run the deck again.
proc pool::checked_entry {key job} {
    set path [cache_path $key]
    set advice "delete it to run the deck again"
    if {![file exists $path]} {
        return {}
    }
    if {[catch {cached $key} entry]} {
        error "pool: cache entry $path of [dict get $job name] cannot be read ($entry), $advice"
    }
    set problems {}
    if {[catch {dict size $entry}] || ![dict exists $entry values] || ![dict exists $entry absent]
        || [catch {dict size [dict get $entry values]}] || ![string is list [dict get $entry absent]]} {
        lappend problems "it holds no values and absent names"
    } else {
        set problems [problems [dict get $entry values] [dict get $entry absent] $job]
    }
    if {[llength $problems]} {
        error "pool: cache entry $path of [dict get $job name] is short or garbled, $advice\n    [join [lrange $problems 0 9] "\n    "]"
    }
    return $entry
}

# ------------------------------------------------------------------------------
# Run
# ------------------------------------------------------------------------------

# Runs every job, cached or not, and returns one result dict per job in order.
# Any failure stops the caller with an error that names each failed deck.
proc pool::run {jobs} {
    variable queue
    variable active
    variable results
    variable failures
    variable counts

    set results {}
    set failures {}
    set queue {}
    set planned 0
    set index 0
    foreach job $jobs {
        set key [key [dict get $job deck]]
        set hit [checked_entry $key $job]
        if {$hit ne ""} {
            dict set results $index [dict merge $hit [dict create key $key]]
            dict incr counts cached
        } else {
            lappend queue [list $index $key $job]
            set planned [expr {$planned + [dict get $job steps]}]
        }
        incr index
    }

    # the limit holds for the whole stage, so it counts earlier batches too
    variable spent
    set cap [limit]
    if {$cap ne "" && $spent + $planned > $cap} {
        error "pool: [llength $queue] decks plan $planned transient steps, which with $spent already run passes the limit of $cap"
    }
    set spent [expr {$spent + $planned}]
    if {[llength $queue]} {
        util::say "pool: [llength $queue] decks to run, [expr {[llength $jobs] - [llength $queue]}] cached, $planned steps planned"
    } elseif {[llength $jobs]} {
        util::say "pool: [llength $jobs] decks, all from the cache"
    }

    variable busy
    set busy 0.0
    set ran [llength $queue]
    set active {}
    for {set worker 0} {$worker < [workers]} {incr worker} {
        start $worker
    }
    while {[dict size $active] > 0} {
        vwait [namespace current]::wake
    }
    if {$ran} {
        util::say [format "pool: %d decks ran in %.1f worker-seconds" $ran $busy]
    }

    if {[llength $failures]} {
        error "pool: [llength $failures] deck(s) failed, logs in [util::build runs p[pid]]\n[join $failures \n]"
    }
    file delete -force [util::build runs p[pid]]
    set ordered {}
    for {set i 0} {$i < [llength $jobs]} {incr i} {
        lappend ordered [dict get $results $i]
    }
    return $ordered
}

proc pool::start {worker} {
    variable queue
    variable active
    variable command
    if {[llength $queue] == 0} {
        return
    }
    set queue [lassign $queue entry]
    lassign $entry index key job

    set folder [folder $worker]
    file mkdir $folder
    util::spit [file join $folder deck.sp] [dict get $job deck]

    set ::env(OMP_NUM_THREADS) 1
    set script {cd "$1" && shift && exec "$@" deck.sp}
    set channel [open |[list sh -c $script sh $folder {*}$command 2>@1] r]
    fconfigure $channel -blocking 0 -translation auto
    dict set active $worker [dict create channel $channel index $index key $key job $job text "" \
        started [clock milliseconds]]
    fileevent $channel readable [list [namespace current]::collect $worker]
}

proc pool::collect {worker} {
    variable active
    variable results
    variable failures
    variable wake
    variable counts

    set state [dict get $active $worker]
    set channel [dict get $state channel]
    dict append state text [read $channel]
    if {![eof $channel]} {
        dict set active $worker $state
        return
    }
    fconfigure $channel -blocking 1
    set status 0
    if {[catch {close $channel} message options]} {
        set status [exit_status [dict get $options -errorcode] $message]
    }
    variable busy
    set busy [expr {$busy + ([clock milliseconds] - [dict get $state started]) / 1000.0}]
    set text [dict get $state text]
    set job [dict get $state job]
    util::spit [file join [folder $worker] deck.log] $text

    if {[catch {parse $text $job $status} parsed]} {
        # a later deck reuses the worker folder, so the failed pair is kept apart
        set kept [file join [folder $worker] failed[dict get $state index]]
        file copy -force [file join [folder $worker] deck.sp] $kept.sp
        file copy -force [file join [folder $worker] deck.log] $kept.log
        lappend failures "[dict get $job name]: $parsed\n    deck kept as $kept.sp"
    } else {
        set path [cache_path [dict get $state key]]
        util::write_dict $path $parsed
        dict set results [dict get $state index] [dict merge $parsed [dict create key [dict get $state key]]]
        dict incr counts ran
    }
    dict unset active $worker
    start $worker
    incr wake
}

# ------------------------------------------------------------------------------
# Output parsing
# ------------------------------------------------------------------------------

# An exit code stays a number. A process ended by a signal is named by its
# signal, so a kill is never read as a simulator error.
proc pool::exit_status {code message} {
    switch -- [lindex $code 0] {
        CHILDSTATUS {
            return [lindex $code 2]
        }
        CHILDKILLED - CHILDSUSP {
            return "signal [lindex $code 2]"
        }
        default {
            return "error: $message"
        }
    }
}

# ngspice's stdout and stderr interleave unpredictably through the pipe, so each
# measurement carries its point in its own name instead of relying on order.
proc pool::parse {text job status} {
    set optional [dict get $job optional]
    set values {}
    set absent {}
    set errors {}
    foreach line [split $text \n] {
        if {[regexp {^\s*([a-z][a-z0-9_.]*)\s*=\s*(\S+)} $line -> name value]} {
            if {![util::is_number $value]} {
                lappend errors "unparsed value: [string trim $line]"
                continue
            }
            dict set values $name $value
            continue
        }
        if {[regexp {^\s*Error: measure\s+(\S+)\s} $line -> name]} {
            if {$name in $optional} {
                lappend absent $name
                continue
            }
            lappend errors [string trim $line]
            continue
        }
        if {[regexp {^\s*meas\s+\S+\s+(\S+)\s.*failed!} $line -> name]} {
            if {$name in $optional} {
                continue
            }
            lappend errors [string trim $line]
            continue
        }
        if {[regexp {Error|error:|aborted|Timestep too small} $line]} {
            lappend errors [string trim $line]
        }
    }
    if {[string is integer -strict $status]} {
        if {$status != 0} {
            lappend errors "ngspice exited with status $status"
        }
    } elseif {[string match "signal *" $status]} {
        lappend errors "ngspice was ended by $status"
    } else {
        lappend errors "ngspice did not exit cleanly, $status"
    }
    lappend errors {*}[problems $values $absent $job]
    if {[llength $errors]} {
        error [join [lrange $errors 0 9] "\n    "]
    }
    return [dict create values $values absent [lsort -unique $absent]]
}

# What a set of results lacks against its job: a value that is no number, an
# absent name the job does not allow, a missing measurement, a wrong echo.
proc pool::problems {values absent job} {
    set errors {}
    dict for {name value} $values {
        if {![util::is_number $value]} {
            lappend errors "value $name is no number: '$value'"
        }
    }
    foreach name $absent {
        if {$name ni [dict get $job optional]} {
            lappend errors "measurement $name is absent but not optional"
        }
    }
    foreach name [dict get $job expect] {
        if {![dict exists $values $name] && $name ni $absent} {
            lappend errors "measurement $name is missing"
        }
    }
    dict for {name want} [dict get $job echo] {
        if {![dict exists $values $name] || ![util::is_number [dict get $values $name]]} {
            lappend errors "echo $name is missing"
            continue
        }
        set got [dict get $values $name]
        if {abs($got - $want) > 1e-3 * abs($want) + 1e-21} {
            lappend errors "echo $name is $got, requested $want"
        }
    }
    return $errors
}

proc pool::counts {} {
    variable counts
    return $counts
}
