# runner case: the file ends its process after one test, before the runner can count it
test runner-crashes-pass "passes before the exit" -body {expr {1}} -result 1
exit 3
