# The ngspice sessions: one model load each, answers over the pipe, failures named by session

source [file join $::root lib spice.tcl]
source [file join $::root lib ngspice.tcl]

set limits [file join $::root signoff dac.limits.toml]
set work [makeDirectory ngspice_work]
set fakes [file join $::root tests cases fake_ngspice]

proc small_deck {name} {
    return "* $name\n[kit::header [spice::corner $::limits tt]]XN d g 0 0 sky130_fd_pr__nfet_g5v0d10v5 w={nw} l=4\n.param nw=8\nVG g 0 1.2\nVD d 0 0.6\n"
}

proc current {handle width} {
    dict get [ngspice::figures [ngspice::ask $handle "alterparam nw=$width\nreset\nop\nlet i_n = -i(VD)\nprint i_n"]] i_n
}

# runs BODY with the fake ngspice of KIND first on PATH
proc with_fake {kind body} {
    set path $::env(PATH)
    set ::env(PATH) [file join $::fakes $kind]:$path
    set code [catch {uplevel 1 $body} result options]
    set ::env(PATH) $path
    return -options $options $result
}

test session-one-load "a session loads the models once and answers every later analysis" -body {
    ngspice::reset_counts
    set handle [ngspice::open_session tt [file join $work one] [small_deck one]]
    set currents [lmap width {4 8 4} {current $handle $width}]
    ngspice::close_session $handle
    list $ngspice::loads [expr {[lindex $currents 1] > 1.8 * [lindex $currents 0]}] \
        [expr {[lindex $currents 0] == [lindex $currents 2]}]
} -result {1 1 1}

test session-error-named "an ngspice error names the session and its log" -body {
    set handle [ngspice::open_session ss_named [file join $work named] [small_deck named]]
    set code [catch {ngspice::ask $handle "alterparam no_such_parameter=1"} message]
    ngspice::close_session $handle
    list $code [string match "ngspice for ss_named: reported *(log */named/ngspice.log)" $message]
} -result {1 1}

test session-dead "an ngspice that ends before answering is an error naming its session" -body {
    with_fake dead {
        ngspice::open_session gone [file join $work dead] [small_deck dead]
    }
} -returnCodes error -match glob -result {ngspice for gone: ended before it answered* (log *)}

test session-silent "an ngspice that never answers is an error after a count of polls" -body {
    set polls $ngspice::silent_polls
    set ngspice::silent_polls 20
    set code [catch {
        with_fake silent {
            ngspice::open_session mute [file join $work silent] [small_deck silent]
        }
    } message]
    set ngspice::silent_polls $polls
    ngspice::close_all
    list $code $message
} -match glob -result {1 {ngspice for mute: printed nothing over 20 polls (log *)}}

test parallel-jobs "tasks run side by side on their own sessions, never more than jobs at once" -body {
    set jobs $ngspice::jobs
    set ngspice::jobs 2
    set sessions {}
    foreach name {a b c} {
        dict set sessions $name [ngspice::open_session $name [file join $work parallel_$name] [small_deck $name]]
    }
    set ::most 0
    trace add variable ngspice::busy write {apply {args {set ::most [expr {max($::most, $ngspice::busy)}]}}}
    set tasks {}
    dict for {name handle} $sessions {
        dict set tasks $name [list apply {{handle} {
            list [current $handle 4] [current $handle 8]
        }} $handle]
    }
    set results [ngspice::parallel $tasks]
    trace remove variable ngspice::busy write {apply {args {set ::most [expr {max($::most, $ngspice::busy)}]}}}
    ngspice::close_all
    set ngspice::jobs $jobs
    list [lsort [dict keys $results]] $::most \
        [expr {[dict get $results a] eq [dict get $results b] && [dict get $results b] eq [dict get $results c]}]
} -result {{a b c} 2 1}

test parallel-error-stops "an error in one task ends every session and is raised" -body {
    set sessions {}
    foreach name {good bad} {
        dict set sessions $name [ngspice::open_session $name [file join $work stop_$name] [small_deck $name]]
    }
    set code [catch {ngspice::parallel [dict create \
        good [list current [dict get $sessions good] 4] \
        bad [list ngspice::ask [dict get $sessions bad] "alterparam no_such_parameter=1"]]} message]
    list $code [string match "ngspice for bad: *" $message] [array size ngspice::sessions]
} -result {1 1 0}

test batch-mode "batch mode loads the models for every analysis and gives the same answer" -body {
    set handle [ngspice::open_session piped [file join $work piped] [small_deck piped]]
    set piped [current $handle 6]
    ngspice::close_session $handle
    ngspice::reset_counts
    set ngspice::mode batch
    set code [catch {
        set handle [ngspice::open_session batch [file join $work batch] [small_deck batch]]
        set batch [list [current $handle 6] [current $handle 6]]
        ngspice::close_session $handle
    } message]
    set ngspice::mode pipe
    list $code $ngspice::loads [expr {[lindex $batch 0] == $piped && [lindex $batch 1] == $piped}]
} -result {0 2 1}

test figures-nan "a figure of nan fails" -body {
    ngspice::figures {{i_n = 1.0e-5} {i_p = nan}}
} -returnCodes error -result {ngspice printed i_p = 'nan', not a number}

test figures-garbled "a figure that is not a number fails" -body {
    ngspice::figures {{i_n = 1.0e-5} {i_p = 1.2.3e-5}}
} -returnCodes error -result {ngspice printed i_p = '1.2.3e-5', not a number}

test figures-read "figures are read from print's lines and lower-cased" -body {
    ngspice::figures {{No. of Data Rows : 1} {I_N = 1.5e-05} {@m.x1.m1[vth] = 0.8}}
} -result {i_n 1.5e-05 {@m.x1.m1[vth]} 0.8}

cleanupTests
