# A limits file that is not one: every command that reads it answers with one line that names the
# file and gives the reader's reason, exits 1 and prints no Python traceback.

source [file join $::root lib spice.tcl]

set command [file join $::root bin nascent-sizer]
set work [makeDirectory limits_file_work]

proc case {name} {
    file join $::root tests cases $name
}

# runs one command on a limits file and returns its exit code, the lines it printed other than
# progress lines (and Tcl's own "child process exited abnormally"), and whether any of them holds "Traceback"
proc refuse {subcommand limits} {
    set out [file join $::work $subcommand.tcl]
    set code [catch {exec tclsh $::command $subcommand --limits $limits \
        {*}[expr {$subcommand eq "size" ? [list --out $out] : {}}] \
        --work [file join $::work $subcommand] 2>@1} output]
    set lines [lsearch -all -inline -not -glob [split [string trim $output] \n] "size-benchmark: *"]
    set lines [lsearch -all -inline -not -exact $lines "child process exited abnormally"]
    list [expr {$code ? 1 : 0}] $lines [expr {[string first Traceback $output] >= 0}]
}

set expected [dict create \
    limits_garbled.toml {Expected ']]' at the end of an array declaration (at line 3, column 9)} \
    limits_binary.toml {not UTF-8 text: byte 0x8b at offset 1} \
    limits_spice_deck.toml {Invalid statement (at line 1, column 1)}]

foreach subcommand {size match hand-calc oxide size-benchmark} {
    set prefix [expr {$subcommand eq "size-benchmark" ? "nascent-sizer: pipe: " : "nascent-sizer: "}]
    dict for {name reason} $expected {
        test limits-$subcommand-[file rootname $name] "$subcommand answers $name with one line" -body {
            refuse $subcommand [case $name]
        } -result [list 1 [list "${prefix}limits file [case $name]: $reason"] 0]
    }
    set line [expr {$subcommand eq "oxide"
        ? "limits file [case limits_empty.toml] has 0 rows named switch_oxide, not one"
        : "limits file [case limits_empty.toml] has no corners"}]
    test limits-$subcommand-empty "$subcommand answers an empty limits file with one line" -body {
        refuse $subcommand [case limits_empty.toml]
    } -result [list 1 [list "$prefix$line"] 0]
}

test limits-size-keeps-record "size leaves the earlier record when the limits file is garbled" -body {
    set out [file join $work kept.tcl]
    set channel [open $out w]
    puts -nonewline $channel "earlier record\n"
    close $channel
    catch {exec tclsh $command size --limits [case limits_garbled.toml] --out $out --work [file join $work kept]}
    set channel [open $out r]
    set text [read $channel]
    close $channel
    set text
} -result "earlier record\n"

test tables-not-array "a corner key that is not an array of tables fails" -body {
    spice::tables [case limits_corner_not_array.toml] corner
} -returnCodes error -result "limits file [case limits_corner_not_array.toml]: 'corner' is not an array of tables"

test tables-nan "a nan in the limits file fails" -body {
    spice::tables [case limits_nan.toml] corner
} -returnCodes error -result "limits file [case limits_nan.toml]: 'corner' holds nan or inf"

test tables-missing "a missing limits file fails" -body {
    spice::tables [case no_such_limits.toml] corner
} -returnCodes error -result "limits file [case no_such_limits.toml] cannot be read"

# a python3 that dies with a traceback: the reader gives its last line, not the traceback
test tables-python-dies "a reader that crashes fails with its last line" -setup {
    set bin [makeDirectory limits_fake_python]
    set fake [file join $bin python3]
    set channel [open $fake w]
    puts $channel "#!/bin/sh\necho 'Traceback (most recent call last):' >&2\necho 'MemoryError: out of memory' >&2\nexit 1"
    close $channel
    file attributes $fake -permissions 0755
    set path $::env(PATH)
    set ::env(PATH) $bin:$path
} -body {
    spice::tables [case limits_garbled.toml] corner
} -cleanup {
    set ::env(PATH) $path
} -returnCodes error -result "limits file [case limits_garbled.toml]: python3 failed: MemoryError: out of memory"

test tables-python-missing "a reader that cannot start fails" -setup {
    set path $::env(PATH)
    set ::env(PATH) [makeDirectory limits_no_python]
} -body {
    spice::tables [case limits_garbled.toml] corner
} -cleanup {
    set ::env(PATH) $path
} -returnCodes error -match glob -result "limits file [case limits_garbled.toml]: python3 failed: couldn't execute \"python3\"*"

test tables-good "the specification's corners read as tables" -body {
    llength [spice::tables [file join $::root signoff dac.limits.toml] corner]
} -result 7

cleanupTests
