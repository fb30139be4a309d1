# The nascent-sizer command as the test files run it

# exit code and output (stderr included) of nascent-sizer with ARGS
proc run_command {args} {
    set code [catch {exec tclsh [file join $::root bin nascent-sizer] {*}$args 2>@1} output]
    regsub {\nchild process exited abnormally$} $output {} output
    list $code $output
}
