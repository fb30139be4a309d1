# runner case: one test that passes and one that fails
test runner-fails-pass "passes" -body {expr {2 * 3}} -result 6
test runner-fails-fail "fails on purpose" -body {expr {2 * 3}} -result 7
cleanupTests
