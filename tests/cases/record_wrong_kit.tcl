# Test case: a record made for a kit that is not installed.
record 1 kit nokit
