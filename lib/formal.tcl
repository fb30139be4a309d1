# Yosys proofs that the look-ahead modulator equals the loop-unrolled reference

namespace eval formal {
    variable rtl [file join [file dirname [file dirname [file normalize [info script]]]] rtl]
}

proc formal::sources {names} {
    variable rtl
    set paths {}
    foreach name $names {
        set path [file join $rtl $name.v]
        if {![file readable $path]} {
            return -code error "RTL file $path cannot be read"
        }
        lappend paths $path
    }
    return $paths
}

# Runs SCRIPT in DIR and returns the log. A proof counts only when Yosys exits 0 and the log holds
# the line that says so, so a crash or a script that stopped early is never a pass.
proc formal::yosys {dir name script proved} {
    if {[auto_execok yosys] eq ""} {
        return -code error "yosys is not on PATH"
    }
    file mkdir $dir
    set path [file join $dir $name.ys]
    set channel [open $path w]
    puts -nonewline $channel $script
    close $channel
    set logfile [file join $dir $name.log]
    set code [catch {exec yosys -q -l $logfile -s $path < /dev/null 2>@1} message]
    set log ""
    if {[file readable $logfile]} {
        set channel [open $logfile r]
        set log [read $channel]
        close $channel
    }
    if {$code} {
        set lines [lsearch -all -inline -regexp [split $log \n] {^(ERROR|SAT proof|\s+Unproven|\s+\\(in|gold|gate)_)}]
        return -code error "proof $name failed (see $logfile):\n[join [lrange $lines 0 40] \n]"
    }
    if {![string match *$proved* $log]} {
        return -code error "proof $name did not say '$proved' (see $logfile)"
    }
    return $log
}

# every input and state of one stage at width Q, as a combinational miter
proc formal::prove_stage {dir q} {
    if {![string is integer -strict $q] || $q < 1} {
        return -code error "q must be a positive whole number, not '$q'"
    }
    set files [sources {la_tidsm_step unrolled_tidsm_step}]
    set script "read_verilog $files\n"
    append script "chparam -set Q $q la_tidsm_step unrolled_tidsm_step\n"
    append script {prep
miter -equiv -flatten -make_outputs unrolled_tidsm_step la_tidsm_step miter
hierarchy -top miter
sat -verify -prove trigger 0 -show-ports miter
}
    yosys $dir stage_q$q $script "SAT proof finished - no model found: SUCCESS!"
    return "stage at q = $q: equal for every input and state"
}

# The MASH built from look-ahead stages against the one built from loop-unrolled stages. Their
# registers carry the same names, and equiv_induct proves every matched signal by induction.
proc formal::prove_mash {dir} {
    set files [sources {la_tidsm_step unrolled_tidsm_step tidsm_stage mash11}]
    set script ""
    foreach {design look_ahead} {gold 0 gate 1} {
        append script "read_verilog $files\n"
        append script "hierarchy -top mash11 -chparam LOOK_AHEAD $look_ahead\n"
        append script "proc\nflatten\nopt_clean\nrename mash11 $design\ndesign -stash $design\n"
    }
    append script {design -copy-from gold -as gold gold
design -copy-from gate -as gate gate
equiv_make gold gate equiv
hierarchy -top equiv
equiv_induct
equiv_status -assert
}
    set log [yosys $dir mash $script "Equivalence successfully proven!"]
    if {![regexp {Of those cells (\d+) are proven and 0 are unproven} $log -> cells] || $cells == 0} {
        return -code error "proof mash proved no matched signal (see [file join $dir mash.log])"
    }
    return "MASH 1-1: $cells matched signals equal by induction"
}
