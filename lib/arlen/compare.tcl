source [file join [file dirname [file normalize [info script]]] ngspice.tcl]

namespace eval arlen::compare {
    variable figures {nmos_id_ua pmos_id_ua nmos_vds pmos_vsd nmos_gm_us pmos_gm_us
        nmos_vn10_nv nmos_vn1k_nv nmos_vn100k_nv pmos_vn10_nv pmos_vn1k_nv pmos_vn100k_nv}
}

# ngspice output to a dict; every figure must be there exactly once as a number
proc arlen::compare::parse {text} {
    variable figures
    arlen::ngspice::values $text $figures compare
}

# the type with less input noise at both 10 Hz and 1 kHz; a split or a tie is not a choice
proc arlen::compare::quieter {result} {
    set votes {}
    foreach frequency {10 1k} {
        set nmos [dict get $result nmos_vn${frequency}_nv]
        set pmos [dict get $result pmos_vn${frequency}_nv]
        if {$nmos < $pmos} {
            lappend votes nmos
        } elseif {$pmos < $nmos} {
            lappend votes pmos
        } else {
            lappend votes tie
        }
    }
    if {[lindex $votes 0] eq [lindex $votes 1] && [lindex $votes 0] ne "tie"} {
        return [lindex $votes 0]
    }
    error "compare: no type is quieter at both 10 Hz and 1 kHz ($votes)"
}

proc arlen::compare::run {deck folder} {
    set channel [open $deck r]
    set text [read $channel]
    close $channel
    parse [lindex [arlen::ngspice::run [list $folder $text] 1] 1]
}
