# Test case: a record made for a kit that is not installed.
record 1 kit nokit
conditions unit_current_ua 20 load_ohm 1000 load_ff 200 sample_rate_mhz 200
