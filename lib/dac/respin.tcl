# The sign-off configuration of a respin, written from the DAC's own

namespace eval respin {}

# The text of CONFIG (the DAC's configuration) for the respin in BUILD with the limits file of
# SPEC: named dac-respin, with every built path moved under BUILD, and without the planted faults
# and the rebuilt views, which belong to the DAC's own record and views.
proc respin::config {config spec build} {
    if {[catch {open $config r} channel]} {
        return -code error "configuration $config cannot be read"
    }
    set lines [split [read $channel] \n]
    close $channel
    set limits [file join $spec dac.limits.toml]
    set text "# Written by nascent-sizer respin-config from $config for $spec; do not edit\n"
    set keep 1
    set top 1
    set seen {}
    foreach line $lines {
        if {[regexp {^\s*\[\[?([^\]]+)\]\]?\s*$} $line -> table]} {
            set keep [expr {$table ni {fault rebuilt}}]
            set top 0
        }
        if {!$keep} {
            continue
        }
        if {[regexp {^include = "signoff/dac.limits.toml"$} $line]} {
            set line "include = \"$limits\""
            lappend seen include
        } elseif {$top && [regexp {^name = "dac"$} $line]} {
            set line {name = "dac-respin"}
            lappend seen name
        }
        foreach folder {spice layout lef} {
            set line [string map [list "\"build/$folder/" "\"$build/$folder/"] $line]
        }
        append text $line \n
    }
    foreach key {include name} {
        if {$key ni $seen} {
            return -code error "configuration $config has no $key line of the DAC's own to move"
        }
    }
    return [string trimright $text \n]\n
}

proc respin::write {config spec build out} {
    foreach file {dac.limits.toml conditions.tcl} {
        if {![file readable [file join $spec $file]]} {
            return -code error "the respin's $file is not in $spec"
        }
    }
    set text [config $config $spec $build]
    file mkdir [file dirname $out]
    set channel [open $out.partial w]
    puts -nonewline $channel $text
    close $channel
    file rename -force $out.partial $out
    return $out
}
