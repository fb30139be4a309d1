# Operating conditions of the specification, which the sizer copies into the sizing record

unit_current_ua  20
load_ohm         1000
load_ff          200
sample_rate_mhz  200
