# runner case: a file that needs a preparation the runner does not make
# needs: nokit_views
test runner-needs-unknown "never runs" -body {expr {1}} -result 1
cleanupTests
