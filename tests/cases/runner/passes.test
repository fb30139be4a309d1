# runner case: two tests that pass, and a line of output between them
test runner-passes-one "one plus one" -body {expr {1 + 1}} -result 2
puts "passes.test says hello"
test runner-passes-two "a string" -body {string toupper ok} -result OK
cleanupTests
