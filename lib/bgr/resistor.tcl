# res_xhigh_po at temperature: each body redrawn to stand in for the coefficients that ngspice drops

source [file join [file dirname [file dirname [file normalize [info script]]]] spice.tcl]

# settings and helpers apart from the other bandgap files' names in bgr
namespace eval bgr::resistor {
    variable root [file dirname [file dirname [file dirname [file normalize [info script]]]]]

    # the kit's names
    variable device sky130_fd_pr__res_xhigh_po
    variable sheet_name sw_sky130_fd_pr__res_xhigh_po_rs
    variable body_element rbody
    variable body_value rbody0

    # Narrower units bring in the model's narrow-width terms, and shorter ones have reached
    # non-physical states in ngspice.
    variable min_width 1.41
    variable min_length 3

    # functions of the kit's expressions, and those that draw a random number
    variable functions {max min sqrt abs exp pow}
    variable draw_functions {gauss agauss unif aunif limit}

    variable statements_cache
    array set statements_cache {}
    variable models
    array set models {}
}

# random functions of the kit's expressions; each returns the value under test
namespace eval bgr::resistor::draws {
    variable value 0
    namespace eval tcl::mathfunc {}
}
foreach name $bgr::resistor::draw_functions {
    proc bgr::resistor::draws::tcl::mathfunc::$name {args} {
        return $::bgr::resistor::draws::value
    }
}

# Statements of SPICE TEXT: continuation lines joined, comment lines and ; comments dropped.
proc bgr::resistor::statements {text} {
    set statements {}
    foreach line [split $text \n] {
        set line [string trimright $line \r]
        if {[regexp {^\s*\*} $line]} {
            continue
        }
        set cut [string first ";" $line]
        if {$cut >= 0} {
            set line [string range $line 0 $cut-1]
        }
        if {[regexp {^\s*\+(.*)$} $line -> rest]} {
            if {[llength $statements]} {
                lset statements end "[lindex $statements end] $rest"
            }
            continue
        }
        if {[string trim $line] ne ""} {
            lappend statements [string trim $line]
        }
    }
    return $statements
}

proc bgr::resistor::file_statements {path} {
    variable statements_cache
    if {![info exists statements_cache($path)]} {
        set statements_cache($path) [statements [kit::text $path]]
    }
    return $statements_cache($path)
}

# The NAME = VALUE pairs of TEXT, each value the text up to the next assignment. Assignments are
# found only outside braces, quotes and parentheses, so a comparison inside an expression is left.
proc bgr::resistor::assignments {text} {
    set marks {}
    foreach match [regexp -all -indices -inline {[A-Za-z_]\w*\s*=(?!=)} $text] {
        lassign $match start end
        if {$start > 0 && [regexp {[<>!=\w.]} [string index $text $start-1]]} {
            continue
        }
        set before [string range $text 0 $start-1]
        set depth [expr {[regexp -all "\[(\{\]" $before] - [regexp -all "\[)\}\]" $before]}]
        if {$depth == 0 && [regexp -all ' $before] % 2 == 0} {
            lappend marks [list $start $end]
        }
    }
    set pairs {}
    foreach mark $marks next [lrange $marks 1 end] {
        lassign $mark start end
        set stop [expr {$next eq "" ? [string length $text] : [lindex $next 0]}]
        regexp {^([A-Za-z_]\w*)} [string range $text $start $end] -> name
        lappend pairs [string tolower $name] [string trim [string range $text $end+1 $stop-1]]
    }
    return $pairs
}

# Value of the kit expression TEXT. LOOKUP is a command prefix that returns the value of a name;
# the random functions return DRAW.
proc bgr::resistor::evaluate {text lookup {draw 0}} {
    variable functions
    variable draw_functions
    set expression [string trim [string map {\{ ( \} ) ' ""} $text]]
    if {$expression eq ""} {
        return -code error "empty expression"
    }
    set translated ""
    set position 0
    set length [string length $expression]
    while {$position < $length} {
        set rest [string range $expression $position end]
        if {[regexp {^\s+} $rest space]} {
            incr position [string length $space]
        } elseif {[regexp {^(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?} $rest number]} {
            if {[regexp {^[A-Za-z_]} [string range $rest [string length $number] end]]} {
                return -code error "'$text' holds a number with a unit or scale suffix"
            }
            append translated [format %.17g [scan $number %lf]]
            incr position [string length $number]
        } elseif {[regexp {^([A-Za-z_]\w*)(\s*\()?} $rest -> name call]} {
            set lower [string tolower $name]
            if {$call ne ""} {
                if {$lower ni $functions && $lower ni $draw_functions} {
                    return -code error "'$text' calls $name, which is not read here"
                }
                append translated "$lower\("
                incr position [string length $name$call]
            } else {
                set value [{*}$lookup $lower]
                append translated ([format %.17g $value])
                incr position [string length $name]
            }
        } elseif {[regexp {^(\*\*|[-+*/(),])} $rest operator]} {
            append translated $operator
            incr position [string length $operator]
        } else {
            return -code error "'$text' holds '[string index $rest 0]', which is not read here"
        }
    }
    set before $draws::value
    set draws::value $draw
    set code [catch {namespace eval draws [list expr $translated]} result]
    set draws::value $before
    if {$code} {
        return -code error "'$text' cannot be evaluated ($result)"
    }
    if {![string is double -strict $result] || [regexp -nocase {nan|inf} $result]} {
        return -code error "'$text' is $result"
    }
    return $result
}

# The kit's top-level parameters and the resistor's subcircuit, from the statements of a corner's
# section and of every file that it includes, in the order ngspice reads them.
proc bgr::resistor::scan_statement {statement base state} {
    variable device
    regexp {^\S+} $statement keyword
    set keyword [string tolower $keyword]
    set nesting [dict get $state nesting]
    if {$keyword ni {.include .inc .subckt .ends .param} && $nesting ne [list $device]} {
        return $state
    }
    if {$keyword eq ".param" && [llength $nesting] && $nesting ne [list $device]} {
        return $state
    }
    set words [regexp -all -inline {\S+} $statement]
    switch -- $keyword {
        .include - .inc {
            set path [string trim [lindex $words 1] {"'}]
            if {[file pathtype $path] ne "absolute"} {
                set path [file join $base $path]
            }
            foreach included [file_statements $path] {
                set state [scan_statement $included [file dirname $path] $state]
            }
        }
        .subckt {
            set name [string tolower [lindex $words 1]]
            if {![llength $nesting] && $name eq $device} {
                if {[dict exists $state subckt]} {
                    return -code error "the kit defines $device twice"
                }
                set defaults [assignments [join [lrange $words 2 end]]]
                dict set state subckt [dict create defaults $defaults params {} models {} elements {}]
            }
            dict lappend state nesting $name
        }
        .ends {
            dict set state nesting [lrange $nesting 0 end-1]
        }
        .param {
            set pairs [assignments [join [lrange $words 1 end]]]
            if {![llength $nesting]} {
                foreach {name value} $pairs {
                    set texts {}
                    if {[dict exists $state params $name]} {
                        set texts [dict get $state params $name]
                    }
                    dict set state params $name [linsert $texts end $value]
                }
            } elseif {$nesting eq [list $device]} {
                dict with state subckt {
                    lappend params {*}$pairs
                }
            }
        }
        .model {
            if {$nesting eq [list $device] && [regexp {^\S+\s+(\S+)\s+(\w+)(.*)$} $statement -> name type rest]} {
                set rest [string trim $rest]
                if {[string index $rest 0] eq "(" && [string index $rest end] eq ")"} {
                    set rest [string range $rest 1 end-1]
                }
                dict set state subckt models [string tolower $name] \
                    [dict create type [string tolower $type] params [assignments $rest]]
            }
        }
        default {
            if {$nesting eq [list $device] && ![string match .* $keyword]} {
                dict set state subckt elements $keyword $words
            }
        }
    }
    return $state
}

# Value of the section's top-level parameter NAME while a model is read. A value that moves with
# a random draw is not a value of the corner, so it fails.
proc bgr::resistor::global_value {name {seen {}}} {
    variable reading
    if {[dict exists $reading values $name]} {
        return [dict get $reading values $name]
    }
    if {$name in $seen} {
        return -code error "parameter $name is defined through itself"
    }
    if {![dict exists $reading params $name]} {
        return -code error "the section sets no parameter $name"
    }
    set texts [lsort -unique [dict get $reading params $name]]
    if {[llength $texts] > 1} {
        return -code error "the section sets $name twice, to '[join $texts "' and '"]'"
    }
    set lookup [list ::bgr::resistor::global_lookup [list {*}$seen $name]]
    set value [evaluate [lindex $texts 0] $lookup 0]
    if {[evaluate [lindex $texts 0] $lookup 1] != $value} {
        return -code error "$name is a process draw ('[lindex $texts 0]'), not a value of the corner"
    }
    dict set reading values $name $value
    return $value
}

proc bgr::resistor::global_lookup {seen name} {
    global_value $name $seen
}

# Value of NAME inside the subcircuit drawn at W and L. Top-level parameters come from the
# model's globals, or from the section while the model is read.
proc bgr::resistor::lookup {model w l draw seen name} {
    variable device
    if {$name eq "w"} {
        return $w
    }
    if {$name eq "l"} {
        return $l
    }
    if {$name in $seen} {
        return -code error "$device defines $name through itself"
    }
    set inner [list ::bgr::resistor::lookup $model $w $l $draw [list {*}$seen $name]]
    foreach part {params defaults} {
        if {[dict exists $model $part $name]} {
            return [evaluate [dict get $model $part $name] $inner $draw]
        }
    }
    if {[dict exists $model globals $name]} {
        return [dict get $model globals $name]
    }
    variable reading
    if {[info exists reading]} {
        set value [global_value $name]
        dict set reading found $name $value
        return $value
    }
    return -code error "$device refers to $name, which the corner's section does not set"
}

proc bgr::resistor::model_value {model name w l {draw 0}} {
    lookup $model $w $l $draw {} $name
}

# The resistor's model at CORNER (a limits-file corner, with optional res): sheet resistance
# (ohm/sq), tc1 and tc2 about tnom, tc1 as tc1_fixed + tc1_per_ohm * sheet, and the effective
# length and width as l - length_offset and w - width_offset (um). FILE is the kit library.
proc bgr::resistor_model {corner {file ""}} {
    variable resistor::models
    variable resistor::reading
    if {$file eq ""} {
        set file [kit::library]
    }
    set res [expr {[dict exists $corner res] ? [dict get $corner res] : "nom"}]
    set key [list $file [dict get $corner process] $res]
    if {![info exists models($key)]} {
        set failure "corner [dict get $corner name]: the kit's $bgr::resistor::device model cannot be read"
        try {
            set models($key) [resistor::read_model $corner $file]
        } on error message {
            return -code error "$failure: $message"
        } finally {
            unset -nocomplain reading
        }
    }
    set model $models($key)
    dict set model corner [dict get $corner name]
    return $model
}

proc bgr::resistor::read_model {corner file} {
    variable device
    variable sheet_name
    variable body_element
    variable body_value
    variable reading
    set section [kit::section $corner 0 $file]
    set state [dict create nesting {} params {}]
    foreach statement [statements $section] {
        set state [scan_statement $statement [file dirname $file] $state]
    }
    if {![dict exists $state subckt]} {
        return -code error "the section defines no subcircuit $device"
    }
    set subckt [dict get $state subckt]
    foreach wanted [list leff weff $body_value] {
        if {![dict exists $subckt params $wanted]} {
            return -code error "$device sets no $wanted"
        }
    }

    # body element and its model
    if {![dict exists $subckt elements $body_element]} {
        return -code error "$device has no body element $body_element"
    }
    set model_name [string tolower [lindex [dict get $subckt elements $body_element] 3]]
    if {![dict exists $subckt models $model_name]} {
        return -code error "the body's model $model_name is not in $device"
    }
    set terms [dict get $subckt models $model_name params]
    foreach wanted {tc1 tc2} {
        if {![dict exists $terms $wanted]} {
            return -code error "the body's model $model_name gives no $wanted"
        }
    }
    set reference [lsearch -inline -regexp [dict keys $terms] {^(tnom|tref)$}]
    if {$reference eq ""} {
        return -code error "the body's model $model_name gives no tnom"
    }

    # The body and the effective sizes are evaluated once here, and the top-level parameters
    # that they read are kept in the model.
    set reading [dict create params [dict get $state params] values {} found {}]
    set model [dict create process [dict get $corner process] res [expr {[dict exists $corner res] ? [dict get $corner res] : "nom"}] \
        file $file params [dict get $subckt params] defaults [dict get $subckt defaults] globals {} body_model $model_name]
    foreach name [list leff weff $body_value] {
        if {[model_value $model $name 2.0 5.0 0] != [model_value $model $name 2.0 5.0 1]} {
            return -code error "$device's $name moves with a random draw"
        }
    }
    set lookup [list ::bgr::resistor::lookup $model 1.0 1.0 0 {}]
    set tc1 [evaluate [dict get $terms tc1] $lookup]
    set tc2 [evaluate [dict get $terms tc2] $lookup]
    set tnom [evaluate [dict get $terms $reference] $lookup]
    dict set model globals [dict get $reading found]
    if {![dict exists $model globals $sheet_name]} {
        return -code error "the body does not read the sheet resistance $sheet_name"
    }
    set sheet [dict get $model globals $sheet_name]
    if {$sheet <= 0} {
        return -code error "the sheet resistance is $sheet ohm/sq"
    }

    # tc1 in the sheet resistance
    set parts {}
    foreach value [list 0.0 [expr {2 * $sheet}]] {
        set probe $model
        dict set probe globals $sheet_name $value
        lappend parts [evaluate [dict get $terms tc1] [list ::bgr::resistor::lookup $probe 1.0 1.0 0 {}]]
    }
    lassign $parts tc1_fixed tc1_double
    set tc1_per_ohm [expr {($tc1 - $tc1_fixed) / $sheet}]
    if {abs($tc1_fixed + 2 * $tc1_per_ohm * $sheet - $tc1_double) > 1e-12} {
        return -code error "tc1 '[dict get $terms tc1]' is not linear in $sheet_name"
    }

    # effective sizes, which must be the drawn ones less a fixed offset
    set length_offset [expr {-[model_value $model leff 1.0 0.0]}]
    set length_slope [expr {[model_value $model leff 1.0 1.0] + $length_offset}]
    set width_offset [expr {-[model_value $model weff 0.0 1.0]}]
    set width_slope [expr {[model_value $model weff 1.0 1.0] + $width_offset}]
    if {abs($length_slope - 1) > 1e-12 || abs($width_slope - 1) > 1e-12} {
        return -code error "leff '[dict get $subckt params leff]' or weff '[dict get $subckt params weff]' is not the drawn size less an offset"
    }

    dict set model sheet $sheet
    dict set model tc1 $tc1
    dict set model tc1_expression [string trim [dict get $terms tc1] "{}' "]
    dict set model tc1_fixed $tc1_fixed
    dict set model tc1_per_ohm $tc1_per_ohm
    dict set model tc2 $tc2
    dict set model tnom $tnom
    dict set model length_offset $length_offset
    dict set model width_offset $width_offset
    return $model
}

# k(T) = R(T) / R(tnom) of the body
proc bgr::ratio {model temp} {
    if {![string is double -strict $temp] || [regexp -nocase {nan|inf} $temp]} {
        return -code error "temperature '$temp' is not a number"
    }
    set delta [expr {$temp - [dict get $model tnom]}]
    set ratio [expr {1 + [dict get $model tc1] * $delta + [dict get $model tc2] * $delta * $delta}]
    if {$ratio <= 0} {
        return -code error "the body's k at $temp C is $ratio"
    }
    return $ratio
}

# the body's nominal resistance (ohm) at drawn W and L (um), from the model's own expression
proc bgr::body {model w l} {
    variable resistor::body_value
    resistor::model_value $model $body_value $w $l
}

# The drawn W and L (um) of one body redrawn with w l kept and its nominal resistance K times the
# drawn one. Returns a dict of w and l.
proc bgr::stretch {model w l k {instance "a unit"}} {
    variable resistor::min_width
    variable resistor::min_length
    foreach {name value} [list w $w l $l k $k] {
        if {![string is double -strict $value] || [regexp -nocase {nan|inf} $value] || $value <= 0} {
            return -code error "$instance: $name = '$value' is not a positive number"
        }
    }
    if {$w < $min_width} {
        return -code error "$instance: res_xhigh_po w = $w um is refused, under the $min_width um that the stretch takes, because narrower units bring in the model's narrow-width terms"
    }
    if {$l < $min_length} {
        return -code error "$instance: res_xhigh_po l = $l um is refused, under the $min_length um that the stretch takes, because shorter units have reached non-physical states in ngspice"
    }

    # rs (l' - dl) / (w' - dw) = k rs (l - dl) / (w - dw) with w' l' = w l
    set length_offset [dict get $model length_offset]
    set width_offset [dict get $model width_offset]
    set area [expr {$w * $l}]
    set aspect [expr {$k * ($l - $length_offset) / ($w - $width_offset)}]
    set linear [expr {$length_offset - $aspect * $width_offset}]
    set new_w [expr {(-$linear + sqrt($linear * $linear + 4 * $aspect * $area)) / (2 * $aspect)}]
    set new_l [expr {$area / $new_w}]
    if {$new_l <= $length_offset || $new_w <= $width_offset} {
        return -code error "$instance: k = $k leaves no effective length or width"
    }

    # the model's own body at both sizes, to catch a term that the offsets leave out
    set drawn [body $model $w $l]
    set stretched [body $model $new_w $new_l]
    if {abs($stretched / ($k * $drawn) - 1) > 1e-9} {
        return -code error "$instance: the model's body at [format %.6g $new_w] x [format %.6g $new_l] um is [format %.6g [expr {$stretched / $drawn}]] times the drawn one, not k = [format %.6g $k]"
    }
    dict create w $new_w l $new_l
}

# The body on one logical line of a netlist (its first line and the continuation lines joined),
# as a dict: instance, nodes, subckt, params ({KEY VALUE} in order), w, l, and fixed (whether the
# width is the subcircuit's). Returns nothing for a line that is no res_xhigh_po body.
proc bgr::resistor::parse_body {line where} {
    variable device
    if {![regexp -nocase {res_xhigh_po} $line] || ![regexp -nocase {^\s*x} $line]} {
        return {}
    }
    set words [regexp -all -inline {\S+} [regsub -all {\s*=\s*} $line =]]
    set first [lsearch -glob $words *=*]
    if {$first < 0} {
        set first [llength $words]
    }
    set subckt [lindex $words $first-1]
    set instance [lindex $words 0]
    if {![regexp -nocase "^${device}(?:_(\\d+)p(\\d+))?\$" $subckt -> whole fraction]} {
        return -code error "$where: $instance names res_xhigh_po but '$subckt' is not a subcircuit of the kit's $device"
    }
    set nodes [lrange $words 1 $first-2]
    if {[llength $nodes] != 3} {
        return -code error "$where: $instance has [llength $nodes] nodes, not the body's r0 r1 sub"
    }
    set params {}
    set sizes {}
    foreach word [lrange $words $first end] {
        if {![regexp {^([A-Za-z_]\w*)=(.+)$} $word -> key value]} {
            return -code error "$where: $instance has '$word' where a parameter should be"
        }
        lappend params [list $key $value]
        set lower [string tolower $key]
        if {$lower in {w l}} {
            if {[dict exists $sizes $lower]} {
                return -code error "$where: $instance gives $lower twice"
            }
            if {![string is double -strict $value] || [regexp -nocase {nan|inf} $value] || $value <= 0} {
                return -code error "$where: $instance has $key=$value, not a positive number of um"
            }
            dict set sizes $lower $value
        }
    }
    set fixed [expr {$whole ne ""}]
    if {$fixed} {
        if {[dict exists $sizes w]} {
            return -code error "$where: $instance gives w to $subckt, whose width is fixed"
        }
        dict set sizes w [scan $whole.$fraction %lf]
    }
    foreach key {l w} {
        if {![dict exists $sizes $key]} {
            return -code error "$where: $instance gives no $key"
        }
    }
    dict create instance $instance nodes $nodes subckt $subckt params $params \
        w [dict get $sizes w] l [dict get $sizes l] fixed $fixed
}

# the body's line with the new sizes, on the kit's own subcircuit with w and l
proc bgr::resistor::body_line {body w l} {
    variable device
    set params {}
    set placed 0
    foreach pair [dict get $body params] {
        lassign $pair key value
        switch -- [string tolower $key] {
            l {
                lappend params "$key=[format %.12g $l]"
                if {[dict get $body fixed]} {
                    lappend params "w=[format %.12g $w]"
                }
            }
            w {
                lappend params "$key=[format %.12g $w]"
            }
            default {
                lappend params $key=$value
            }
        }
    }
    join [list [dict get $body instance] {*}[dict get $body nodes] $device {*}$params] " "
}

# TEXT (a netlist) with every res_xhigh_po body stretched to TEMP at MODEL's corner and every other
# line as it was. Returns a dict: text, k, and bodies (a list of dicts instance w l new_w new_l).
proc bgr::stretch_text {model text temp {where netlist}} {
    set k [ratio $model $temp]
    set lines [split $text \n]
    set groups {}
    set index 0
    set count [llength $lines]
    while {$index < $count} {
        set start $index
        incr index
        if {![regexp {^\s*(\+|\*|\r?$)} [lindex $lines $start]]} {
            while {$index < $count && [regexp {^\s*\+} [lindex $lines $index]]} {
                incr index
            }
        }
        lappend groups [lrange $lines $start $index-1]
    }

    set result {}
    set bodies {}
    set previous ""
    foreach group $groups {
        set first [lindex $group 0]
        if {[regexp {^\s*(\*|$)} $first]} {
            lappend result {*}$group
            continue
        }
        set joined [join [lmap line $group {
            string trimright [regsub {^\s*\+} $line " "] \r
        }]]
        if {[regexp {^\s*\+} $first] && $previous eq "body"} {
            return -code error "$where: a continuation line after a comment continues a res_xhigh_po body ('[string trim $first]')"
        }
        set body [resistor::parse_body $joined $where]
        if {![llength $body]} {
            lappend result {*}$group
            set previous other
            continue
        }
        set instance [dict get $body instance]
        set new [stretch $model [dict get $body w] [dict get $body l] $k "$where: $instance"]
        set ending [expr {[string index [lindex $group end] end] eq "\r" ? "\r" : ""}]
        lappend result "[resistor::body_line $body [dict get $new w] [dict get $new l]]$ending"
        lappend bodies [dict create instance $instance w [dict get $body w] l [dict get $body l] \
            new_w [dict get $new w] new_l [dict get $new l]]
        set previous body
    }
    if {![llength $bodies]} {
        return -code error "$where has no res_xhigh_po body to stretch"
    }
    dict create text [join $result \n] k $k bodies $bodies
}

# INPUT (a netlist file) stretched to TEMP at CORNER and written to OUTPUT through a temporary
# file. Returns the dict of stretch_text with the model in place of the text.
proc bgr::stretch_netlist {corner temp input output {file ""}} {
    if {![file isfile $input] || ![file readable $input]} {
        return -code error "netlist $input cannot be read"
    }
    set model [resistor_model $corner $file]
    set channel [open $input rb]
    set text [read $channel]
    close $channel
    set stretched [stretch_text $model $text $temp "netlist $input"]

    set temporary $output.[pid].tmp
    if {[catch {
        set channel [open $temporary wb]
        puts -nonewline $channel [dict get $stretched text]
        close $channel
        file rename -force $temporary $output
    } message]} {
        catch {close $channel}
        file delete $temporary
        return -code error "cannot write $output: $message"
    }
    dict unset stretched text
    dict set stretched model $model
    return $stretched
}

proc bgr::stretch_command {arguments} {
    variable resistor::root
    set given [options $arguments [dict create netlist "" corner "" temp "" \
        limits [file join $root signoff bgr.limits.toml] out ""]]
    if {$given eq "help"} {
        puts "usage: nascent-sizer bgr stretch --netlist FILE --corner NAME \[--temp T\] \[--limits FILE\] \[--out FILE\]
writes the netlist with every res_xhigh_po body redrawn for the corner's sheet resistance at T (in C,
default the corner's temperature), w l kept as drawn and the body's nominal value R(T) / R(tnom)
times the drawn one, from the kit's tc1 and tc2. Simulate the result at T as usual: ngspice gives the
body no temperature change of its own. Corners come from the limits file (default
signoff/bgr.limits.toml). The output (default NETLIST's name with .CORNER.TC.spice in place of its
extension) is written through a temporary file. Bodies narrower than 1.41 um or shorter than 3 um,
and lines that cannot be read, are refused."
        exit 0
    }
    foreach key {netlist corner} {
        if {[dict get $given $key] eq ""} {
            die "bgr stretch needs --$key"
        }
    }
    set netlist [dict get $given netlist]
    if {[catch {spice::corner [dict get $given limits] [dict get $given corner]} corner]} {
        die $corner
    }
    set temp [dict get $given temp]
    if {$temp eq ""} {
        set temp [dict get $corner temp]
    }
    if {![string is double -strict $temp] || [regexp -nocase {nan|inf} $temp]} {
        die "--temp needs a temperature in C, not '$temp'"
    }
    set out [dict get $given out]
    if {$out eq ""} {
        set out "[file rootname $netlist].[dict get $corner name].${temp}C.spice"
    }
    if {[file normalize $out] eq [file normalize $netlist]} {
        die "--out must not be the netlist itself, which would be stretched twice by a second run"
    }
    if {[catch {stretch_netlist $corner $temp $netlist $out} result]} {
        die $result
    }

    set model [dict get $result model]
    puts [format "%s at %s C: res %s, sheet %.6g ohm/sq, tc1 %.4e /C (%.4g %+.4g rs), tc2 %.4g /C2 about %g C, k %.6f" \
        [dict get $corner name] $temp [dict get $model res] [dict get $model sheet] [dict get $model tc1] \
        [dict get $model tc1_fixed] [dict get $model tc1_per_ohm] [dict get $model tc2] [dict get $model tnom] \
        [dict get $result k]]
    foreach body [dict get $result bodies] {
        puts [format "  %-12s %g x %g um -> %.6g x %.6g um" [dict get $body instance] \
            [dict get $body w] [dict get $body l] [dict get $body new_w] [dict get $body new_l]]
    }
    puts "wrote $out"
}
