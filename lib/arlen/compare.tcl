namespace eval arlen::compare {
    variable figures {nmos_id_ua pmos_id_ua nmos_gm_us pmos_gm_us
        nmos_vn10_nv nmos_vn1k_nv nmos_vn100k_nv pmos_vn10_nv pmos_vn1k_nv pmos_vn100k_nv}
}

# ngspice output to a dict; every figure must be there exactly once as a number
proc arlen::compare::parse {text} {
    variable figures
    set result {}
    foreach line [split $text \n] {
        if {![regexp {^\s*([a-z0-9_]+)\s*=\s*(\S+)\s*$} $line - name value]} continue
        if {$name ni $figures} continue
        if {![string is double -strict $value] || [string match -nocase *nan* $value]} {
            error "compare: $name has the garbled value '$value'"
        }
        if {[dict exists $result $name]} {
            error "compare: $name printed twice"
        }
        dict set result $name $value
    }
    foreach name $figures {
        if {![dict exists $result $name]} {
            error "compare: $name missing from the ngspice output"
        }
    }
    return $result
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
    if {[auto_execok ngspice] eq ""} {
        error "compare: ngspice is not on PATH"
    }
    file delete -force $folder
    file mkdir $folder
    file copy [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit] $folder
    set here [pwd]
    cd $folder
    set status [catch {exec env PDK=ihp-sg13g2 ngspice -b [file normalize [file join $here $deck]] 2>@1} output]
    cd $here
    if {$status || [regexp -line {^Error} $output]} {
        error "compare: ngspice failed on $deck: [string range $output end-400 end]"
    }
    return [parse $output]
}
