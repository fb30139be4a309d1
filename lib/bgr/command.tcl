# nascent-sizer bgr: the bandgap's commands

namespace eval bgr {
    variable here [file dirname [file normalize [info script]]]
}

proc bgr::usage {} {
    puts {usage: nascent-sizer bgr COMMAND [options]

commands:
  characterise [--limits F] [--work DIR] [--out F]
                                        VBE of pnp_05v5_W3p40L3p40 against emitter current and
                                        temperature at every process, and dVBE at 1:8
  size [--limits F] [--margins F] [--report F] [--out F]
                                        the core's PTAT weight, R1 and R2, and the iref row's budget
                                        at every corner, into design/bgr/sizing.tcl
  netlist [--record F] [--devices F] [--out DIR]
                                        the schematic of the core, bgr.spice, from the record
  iref-bench [--header F --netlist F --dir D]
                                        the iref sign-off bench: the trim search at 27 C and 3.3 V,
                                        then IREF at the run's temperature and supply
  stretch --netlist F --corner C [--temp T] [--limits F] [--out F]
                                        the netlist with every res_xhigh_po body scaled to its
                                        value at the run's temperature and sheet resistance

every command takes --help}
}

proc bgr::command {arguments} {
    variable here
    set arguments [lassign $arguments subcommand]
    switch -- $subcommand {
        characterise {
            uplevel #0 [list source [file join $here characterise.tcl]]
            bgr::characterise_command $arguments
        }
        size {
            uplevel #0 [list source [file join $here sizer.tcl]]
            bgr::size_command $arguments
        }
        netlist {
            uplevel #0 [list source [file join $here netlist.tcl]]
            bgr::netlist::command $arguments
        }
        iref-bench {
            uplevel #0 [list source [file join $here iref_bench.tcl]]
            bgr::iref::command $arguments
        }
        stretch {
            uplevel #0 [list source [file join $here resistor.tcl]]
            bgr::stretch_command $arguments
        }
        "" - -h - --help - help {
            usage
            exit [expr {$subcommand eq "" ? 1 : 0}]
        }
        default {
            usage
            die "unknown bgr command '$subcommand'"
        }
    }
}
