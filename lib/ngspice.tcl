# ngspice sessions kept open over a pipe, one per corner, run side by side

source [file join [file dirname [file normalize [info script]]] rails.tcl]

namespace eval ngspice {
    # pipe: one ngspice -p per session, the models loaded once
    # batch: a fresh ngspice -b for every analysis, for the benchmark
    variable mode pipe
    variable jobs 1
    # a session that prints nothing over this many polls of 5 ms is silent
    variable silent_polls 24000
    # an answer longer than this is garbled
    variable answer_lines 100000
    variable loads 0
    variable analyses 0
    variable busy 0
    variable count 0
    variable sessions
    array set sessions {}
    # the kit's start-up lines, written as .spiceinit into every run folder (kit.tcl sets them)
    variable init
    if {![info exists init]} {
        set init ""
    }
    # ngspice asks this on a deck with undefined parameters and then takes the next commands as answers
    variable questions {Run Spice anyway\?}
    variable errors {^\s*error|\merror:|no such command|fatal|singular|timestep too small|iteration limit|aborted|failed|cannot|unknown (subckt|model|parameter)}
}

proc ngspice::reset_counts {} {
    variable loads 0
    variable analyses 0
    variable busy 0
}

proc ngspice::log {handle text} {
    variable sessions
    set channel [open [dict get $sessions($handle) log] a]
    puts -nonewline $channel $text
    close $channel
}

proc ngspice::fail {handle message} {
    variable sessions
    set session $sessions($handle)
    return -code error -errorcode {NGSPICE FAILED} \
        "ngspice for [dict get $session name]: $message (log [dict get $session log])"
}

# Starts a session NAME in DIR on DECK (a whole deck without .control and .end) and loads it.
# With RAILS ({LOW HIGH}, see rails::guard) every op, dc and tran that a request runs is held to them.
proc ngspice::open_session {name dir deck {rails {}}} {
    variable mode
    variable sessions
    variable count
    variable loads
    file mkdir $dir
    set dir [file normalize $dir]
    set handle session[incr count]
    set log [file join $dir ngspice.log]
    set sessions($handle) [dict create name $name dir $dir deck $deck log $log \
        channel "" serial 0 lines {} idle 0 asked 0 rails $rails]
    close [open $log w]
    set channel [open [file join $dir deck.sp] w]
    puts $channel $deck
    puts $channel .end
    close $channel
    prepare $dir
    if {$mode eq "batch"} {
        return $handle
    }

    # ngspice drops side files such as bsim4v5.out into its working folder
    set here [pwd]
    cd $dir
    set code [catch {open |[list ngspice -p 2>@1] r+} channel]
    cd $here
    if {$code} {
        unset sessions($handle)
        return -code error "ngspice for $name cannot be started: $channel"
    }
    fconfigure $channel -blocking 0 -buffering line
    dict set sessions($handle) channel $channel
    if {[catch {request $handle "set num_threads=1\nset numdgt=10\nsource deck.sp"} message options]} {
        close_session $handle
        return -options $options $message
    }
    incr loads
    return $handle
}

proc ngspice::close_session {handle} {
    variable sessions
    if {![info exists sessions($handle)]} {
        return
    }
    set channel [dict get $sessions($handle) channel]
    if {$channel ne ""} {
        catch {
            puts $channel quit
            flush $channel
        }
        fconfigure $channel -blocking 1
        catch {close $channel}
    }
    unset sessions($handle)
}

proc ngspice::close_all {} {
    variable sessions
    foreach handle [array names sessions] {
        close_session $handle
    }
}

# Sends COMMANDS (control lines) and returns the lines that ngspice printed for them. Inside a
# task of ngspice::parallel it waits for a free job slot and yields while ngspice works.
proc ngspice::ask {handle commands} {
    variable analyses
    incr analyses
    request $handle $commands
}

proc ngspice::request {handle commands} {
    variable sessions
    variable busy
    variable jobs
    variable mode
    if {![info exists sessions($handle)]} {
        return -code error "ngspice: no session $handle"
    }
    set cooperative [expr {[info coroutine] ne ""}]
    # a session answers one task at a time
    if {$cooperative} {
        while {$busy >= $jobs || [dict get $sessions($handle) asked]} {
            yield slot
        }
    } elseif {[dict get $sessions($handle) asked]} {
        return -code error "ngspice: session $handle is still answering"
    }
    incr busy
    dict set sessions($handle) asked 1
    set files {}
    set plots {}
    if {[llength [dict get $sessions($handle) rails]]} {
        lassign [rails::watched $commands rails] commands files plots
        rails::clear [dict get $sessions($handle) dir] $files
    }
    set code [catch {
        if {$mode eq "batch"} {
            start_batch $handle $commands
        } else {
            send $handle $commands
        }
        if {$cooperative} {
            set reply [yield [list answer $handle]]
            if {[llength $reply]} {
                return -options [lindex $reply 1] [lindex $reply 0]
            }
        } else {
            wait $handle
        }
    } message options]
    incr busy -1
    if {[info exists sessions($handle)]} {
        dict set sessions($handle) asked 0
    }
    if {$code} {
        return -options $options $message
    }
    set lines [answer $handle]
    if {[catch {rails::judge [dict get $sessions($handle) dir] $files $plots [dict get $sessions($handle) rails]} message]} {
        fail $handle $message
    }
    return $lines
}

proc ngspice::send {handle commands} {
    variable sessions
    set serial [dict get $sessions($handle) serial]
    incr serial
    dict set sessions($handle) serial $serial
    dict set sessions($handle) lines {}
    dict set sessions($handle) idle 0
    dict set sessions($handle) done 0
    set text "$commands\necho @@end $serial@@\n"
    log $handle $text
    set channel [dict get $sessions($handle) channel]
    if {[catch {puts -nonewline $channel $text; flush $channel} message]} {
        fail $handle "ended before it answered ($message)"
    }
}

# a fresh ngspice -b on the session's deck with COMMANDS as its control section
proc ngspice::start_batch {handle commands} {
    variable sessions
    variable loads
    set session $sessions($handle)
    set serial [expr {[dict get $session serial] + 1}]
    dict set sessions($handle) serial $serial
    dict set sessions($handle) lines {}
    dict set sessions($handle) idle 0
    dict set sessions($handle) done 0
    set deck [file join [dict get $session dir] batch$serial.sp]
    set channel [open $deck w]
    puts $channel [dict get $session deck]
    puts $channel ".control\nset num_threads=1\nset numdgt=10\n$commands\necho @@end $serial@@\n.endc\n.end"
    close $channel
    log $handle "batch $deck\n"
    set here [pwd]
    cd [dict get $session dir]
    set code [catch {open |[list ngspice -b [file tail $deck] 2>@1] r} channel]
    cd $here
    if {$code} {
        fail $handle "cannot be started: $channel"
    }
    fconfigure $channel -blocking 0 -buffering line
    dict set sessions($handle) channel $channel
    incr loads
}

# Reads what the session has printed so far. Returns 1 once its answer is complete.
proc ngspice::poll {handle} {
    variable sessions
    variable answer_lines
    variable mode
    set session $sessions($handle)
    set channel [dict get $session channel]
    set serial [dict get $session serial]
    set read 0
    while {[gets $channel line] >= 0} {
        incr read
        log $handle $line\n
        if {$line eq "@@end $serial@@"} {
            dict set sessions($handle) done 1
            continue
        }
        dict lappend sessions($handle) lines $line
        variable questions
        if {[regexp -- $questions $line]} {
            set lines [dict get $sessions($handle) lines]
            set reason [lsearch -inline -regexp $lines {^\s*Undefined parameter}]
            if {$reason eq ""} {
                set reason [failure $lines]
            }
            fail $handle "stopped at '[string trim $line]' ([string trim $reason])"
        }
        if {[llength [dict get $sessions($handle) lines]] > $answer_lines} {
            fail $handle "printed more than $answer_lines lines for one answer"
        }
    }
    if {[eof $channel]} {
        fconfigure $channel -blocking 1
        catch {close $channel} message
        dict set sessions($handle) channel ""
        if {$mode eq "batch" && [dict get $sessions($handle) done]} {
            return 1
        }
        set failure [failure [dict get $sessions($handle) lines]]
        if {$failure ne ""} {
            fail $handle "ended before it answered, after '$failure'"
        }
        fail $handle "ended before it answered"
    }
    if {$mode eq "pipe" && [dict get $sessions($handle) done]} {
        return 1
    }
    if {$read} {
        dict set sessions($handle) idle 0
    } else {
        dict incr sessions($handle) idle
        variable silent_polls
        if {[dict get $sessions($handle) idle] > $silent_polls} {
            fail $handle "printed nothing over $silent_polls polls"
        }
    }
    return 0
}

# waits for one session's answer outside a task
proc ngspice::wait {handle} {
    while {![poll $handle]} {
        after 5
    }
}

# the first of LINES that reports a failure, or nothing
proc ngspice::failure {lines} {
    variable errors
    foreach line $lines {
        if {[regexp -nocase -- $errors $line]} {
            return [string trim $line]
        }
    }
    return ""
}

# The answer's lines without ngspice's prompts, or an error naming the first that reports a failure.
proc ngspice::answer {handle} {
    variable sessions
    set lines [lsearch -all -inline -not -regexp [dict get $sessions($handle) lines] {^ngspice \d+ ->}]
    set failure [failure $lines]
    if {$failure ne ""} {
        fail $handle "reported '$failure'"
    }
    return $lines
}

# Writes the kit's start-up lines into DIR, where ngspice reads them as .spiceinit before the deck.
proc ngspice::prepare {dir} {
    variable init
    set path [file join $dir .spiceinit]
    set channel [open $path.tmp w]
    puts -nonewline $channel $init
    close $channel
    file rename -force $path.tmp $path
}

# Runs ngspice -b on DECK (a file in DIR) with one thread, its output in LOG, and returns the lines
# of LOG. ngspice drops side files such as bsim4v5.out into its working folder, so it runs in DIR.
proc ngspice::batch {dir deck log} {
    prepare $dir
    set here [pwd]
    cd $dir
    set code [catch {exec ngspice -b $deck >& $log < /dev/null} message]
    cd $here
    set path [file join $dir $log]
    set lines {}
    if {[file readable $path]} {
        set channel [open $path r]
        set lines [split [read $channel] \n]
        close $channel
    }
    set failure [failure $lines]
    if {$code} {
        if {$failure ne ""} {
            set message "$message, after '$failure'"
        }
        return -code error "ngspice failed in $dir: $message (see $path)"
    }
    if {$failure ne ""} {
        return -code error "ngspice reported an error in $dir: $failure (see $path)"
    }
    return $lines
}

# ngspice::parallel with sessions in batch mode, where each request is a fresh ngspice -b that runs
# a bench's own control lines, JOBS at a time
proc ngspice::parallel_batch {tasks jobs} {
    variable mode
    set before [list $mode $ngspice::jobs]
    set mode batch
    set ngspice::jobs $jobs
    try {
        return [parallel $tasks]
    } finally {
        lassign $before mode ngspice::jobs
    }
}

# Runs TASKS (a dict of name and a command prefix) as coroutines, at most $jobs analyses at a time.
# Returns a dict of each task's result. The first error stops every session and is raised.
proc ngspice::parallel {tasks} {
    variable count
    set state ::ngspice::parallel[incr count]
    set $state [dict create queue $tasks results {}]
    try {
        pool [list ngspice::next_task $state] [list ngspice::keep_result $state]
        return [dict get [set $state] results]
    } finally {
        unset $state
    }
}

proc ngspice::next_task {state} {
    set queue [dict get [set $state] queue]
    if {![dict size $queue]} {
        return {}
    }
    set name [lindex [dict keys $queue] 0]
    dict unset $state queue $name
    return [list $name [dict get $queue $name]]
}

proc ngspice::keep_result {state name result} {
    dict set $state results $name $result
}

# Runs jobs as coroutines, at most $jobs at a time. NEXT returns the next job as {name command}, or
# nothing while none can start; DONE takes each job's name and result. The pool ends once nothing
# runs and NEXT has nothing to start. The first error stops every session and is raised.
proc ngspice::pool {next done} {
    variable jobs
    variable busy
    variable count
    set running {}
    while 1 {
        while {[dict size $running] < $jobs} {
            if {[catch {{*}$next} job options]} {
                cleanup_tasks [dict keys $running]
                return -options $options $job
            }
            if {![llength $job]} {
                break
            }
            lassign $job name command
            set coroutine ::ngspice::job[incr count]
            if {[catch {coroutine $coroutine {*}$command} state options]} {
                cleanup_tasks [dict keys $running]
                return -options $options $state
            }
            if {[info commands $coroutine] eq ""} {
                finish $done $name $state [dict keys $running]
            } else {
                dict set running $coroutine [list $name $state]
            }
        }
        if {![dict size $running]} {
            return
        }

        set progress 0
        dict for {coroutine entry} $running {
            lassign $entry name state
            set reply {}
            if {[lindex $state 0] eq "slot"} {
                set resume [expr {$busy < $jobs}]
            } elseif {[catch {poll [lindex $state 1]} resume options]} {
                # a session's failure is raised inside its task, which may catch it
                set reply [list $resume $options]
                set resume 1
            }
            if {!$resume} {
                continue
            }
            if {[catch {$coroutine $reply} next_state options]} {
                dict unset running $coroutine
                cleanup_tasks [dict keys $running]
                return -options $options $next_state
            }
            if {[info commands $coroutine] eq ""} {
                dict unset running $coroutine
                finish $done $name $next_state [dict keys $running]
                set progress 1
            } else {
                dict set running $coroutine [list $name $next_state]
                # a job that only waits for its slot again has not moved
                if {[lindex $next_state 0] ne "slot" || [lindex $state 0] ne "slot"} {
                    set progress 1
                }
            }
        }
        if {!$progress} {
            after 5
        }
    }
}

proc ngspice::finish {done name result running} {
    if {[catch {{*}$done $name $result} message options]} {
        cleanup_tasks $running
        return -options $options $message
    }
}

proc ngspice::cleanup_tasks {coroutines} {
    variable busy 0
    foreach coroutine $coroutines {
        if {[info commands $coroutine] ne ""} {
            rename $coroutine {}
        }
    }
    close_all
}

# the figures of "name = value" lines, as print writes them
proc ngspice::figures {lines} {
    set figures {}
    foreach line $lines {
        if {![regexp {^\s*([@A-Za-z_][\w.\[\]@()#:]*)\s*=\s*(\S+)\s*$} $line -> name value]} {
            continue
        }
        # Tcl takes nan and inf for numbers
        if {![string is double -strict $value] || [regexp -nocase {nan|inf} $value]} {
            return -code error "ngspice printed $name = '$value', not a number"
        }
        dict set figures [string tolower $name] $value
    }
    return $figures
}
