# PNG pictures of a GDS through KLayout

set work [makeDirectory picture_work]
set python [expr {[info exists env(PYTHON_EXE)] && $env(PYTHON_EXE) ne "" ? $env(PYTHON_EXE) : "python3"}]
set script [file join $::root layout picture.py]

# runs the script and returns its exit code and output
proc draw {args} {
    set code [catch {exec $::python $::script {*}$args 2>@1} output]
    list $code [string trim [string map {"child process exited abnormally" ""} $output]]
}

# a 10 x 4 um box of met1 in one top cell
set gds [file join $work box.gds]
exec $python -c {
import sys
import klayout.db as db
layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("box")
top.shapes(layout.layer(68, 20)).insert(db.Box(0, 0, 10000, 4000))
layout.write(sys.argv[1])
} $gds

test picture-box "a box of 10 x 4 um draws at the asked width and its aspect" -body {
    set png [file join $work box.png]
    file delete $png
    lassign [draw $gds $png --width 500] code output
    list $code [file exists $png] [regexp {\(500 x 200\)} $output]
} -result {0 1 1}

test picture-missing "a missing layout fails with its name" -body {
    draw [file join $work none.gds] [file join $work none.png]
} -match glob -result {1 {picture: no layout at *none.gds*}}

test picture-garbled "a file that is not a layout fails without a traceback" -body {
    set text [file join $work text.gds]
    set channel [open $text w]
    puts $channel "* not a layout"
    close $channel
    lassign [draw $text [file join $work text.png]] code output
    list $code [string match "picture: *text.gds is not a readable layout*" $output] [string match *Traceback* $output]
} -result {1 1 0}

test picture-window-garbled "a window that is not four numbers fails" -body {
    draw $gds [file join $work window.png] --window 0,0,5
} -result {1 {picture: --window 0,0,5 is not x1,y1,x2,y2}}

test picture-no-cell "a cell the layout lacks fails" -body {
    draw $gds [file join $work cell.png] --cell other
} -match glob -result {1 {picture: *box.gds has no cell other}}

proc contents {path} {
    set channel [open $path rb]
    set data [read $channel]
    close $channel
    return $data
}

test picture-keeps-earlier "a failed drawing leaves the earlier picture in place" -body {
    set png [file join $work box.png]
    set before [contents $png]
    lassign [draw $gds $png --window 0,0,5] code
    list $code [expr {[contents $png] eq $before}]
} -result {1 1}

cleanupTests
