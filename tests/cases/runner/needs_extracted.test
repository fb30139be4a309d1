# runner case: a file that needs the suite's extracted views
# needs: extracted
source [file join $::root tests extracted.tcl]
test runner-needs-views "the views are there" -body {dict exists [suite_views c] c} -result 1
cleanupTests
