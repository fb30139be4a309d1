# The mismatch bench on the schematic, with one cell's M1 widened in a copy

source [file join $::root lib dac handcalc.tcl]
source [file join $::root lib dac netlist.tcl]
source [file join $::root tests records.tcl]

set limits [file join $::root signoff dac.limits.toml]
set work [makeDirectory mismatch_bench_work]
set bench [file join $::root benches mismatch.sp]
set spicedir [file join $work spice]
netlist::write [file join $::root design sizing.tcl] $spicedir

# A copy of the schematic in which cell CELL's M1 is wider by FACTOR, through its own size in the record.
proc widened {cell factor} {
    set dir [file join $::work wide_$cell]
    set w [format %.4g [expr {[dict get [record::device [record::read [file join $::root design sizing.tcl]] m1] w] * $factor}]]
    netlist::write [own_m1_record $cell $w $dir] $dir
    return $dir
}

proc run_bench {dir name} {
    handcalc::bench $::bench [spice::corner $::limits tt] $dir [file join $::work run_$name]
}

test mismatch-bench-equal-cells "equal cells give no deviation and a mean near IREF" -body {
    set figures [run_bench $spicedir equal]
    list [expr {abs([dict get $figures dev_pct]) < 0.01}] [expr {abs([dict get $figures mean_ua] - 20) < 0.4}]
} -result {1 1}

# Cell 1 carrying 2% more moves itself by 2% and the mean of 15 by 2/15%, so dev_pct is
# 100 (1.02 / (1 + 0.02 / 15) - 1) = 1.864%. A wider M1 elsewhere lowers dev_pct by about 2/15%.
test mismatch-bench-cell-one "a 2% wider M1 in cell 1 reads +1.86% and in cell 2 about -0.13%" -body {
    set first [dict get [run_bench [widened 1 1.02] cell1] dev_pct]
    set second [dict get [run_bench [widened 2 1.02] cell2] dev_pct]
    puts [format "    dev_pct %.3f%% with cell 1 wider, %.3f%% with cell 2 wider" $first $second]
    list [expr {abs($first - 1.864) < 0.1}] [expr {abs($second + 0.133) < 0.02}]
} -result {1 1}

test mismatch-bench-no-netlist "the bench without the dac's netlist fails" -body {
    set dir [file join $work empty]
    file mkdir $dir
    run_bench $dir missing
} -returnCodes error -match glob -result {schematic * is missing*}

cleanupTests
