# runner case: an error outside any test, after one test that passes
test runner-errors-pass "passes before the error" -body {expr {1}} -result 1
error "a deliberate error outside a test"
