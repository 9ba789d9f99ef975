namespace eval arlen::ngspice {
    variable kit ihp-sg13g2
    variable pending 0
    variable failures {}
    variable outputs {}
}

proc arlen::ngspice::fail {message} {
    return -code error -errorcode {ARLEN NGSPICE} $message
}

proc arlen::ngspice::workers {} {
    if {[catch {exec nproc} count] || ![string is integer -strict $count] || $count < 1} {
        fail "ngspice: nproc gave no worker count"
    }
    return $count
}

proc arlen::ngspice::spiceinit {} {
    variable kit
    if {![info exists ::env(PDK_ROOT)]} {
        fail "ngspice: PDK_ROOT is not set"
    }
    set path [file join $::env(PDK_ROOT) $kit libs.tech ngspice .spiceinit]
    if {![file readable $path]} {
        fail "ngspice: no .spiceinit for $kit under PDK_ROOT"
    }
    return $path
}

# one folder a run: deck.sp and the kit's .spiceinit; stdout and stderr go to run.txt
proc arlen::ngspice::prepare {folder deck} {
    file delete -force $folder
    file mkdir $folder
    file copy [spiceinit] $folder
    set channel [open [file join $folder deck.sp] w]
    puts -nonewline $channel $deck
    close $channel
}

# PATH is searched anew on every call, since auto_execok keeps what it found before
proc arlen::ngspice::found {} {
    array unset ::auto_execs ngspice
    if {[auto_execok ngspice] eq ""} {
        fail "ngspice: ngspice is not on PATH"
    }
}

# jobs: a list of folder and deck pairs; returns folder and output pairs in the same order
proc arlen::ngspice::run {jobs {count {}}} {
    variable kit
    variable pending
    variable failures
    variable outputs
    found
    if {$count eq ""} {
        set count [workers]
    }
    foreach {folder deck} $jobs {
        prepare $folder $deck
    }
    set queue {}
    foreach {folder deck} $jobs {
        lappend queue $folder
    }
    set pending 0
    set failures {}
    set outputs {}
    set here [pwd]
    while {[llength $queue] > 0 || $pending > 0} {
        while {$pending < $count && [llength $queue] > 0} {
            set queue [lassign $queue folder]
            cd $folder
            set status [catch {open [list | env PDK=$kit ngspice -b deck.sp 2>@1] r} channel]
            cd $here
            if {$status} {
                fail "ngspice: [file join $folder deck.sp] did not start: $channel"
            }
            fconfigure $channel -blocking 0
            fileevent $channel readable [list arlen::ngspice::collect $channel $folder]
            dict set outputs $folder ""
            incr pending
        }
        vwait arlen::ngspice::pending
    }
    if {[llength $failures] > 0} {
        fail [join $failures \n]
    }
    set result {}
    foreach {folder deck} $jobs {
        set text [dict get $outputs $folder]
        set channel [open [file join $folder run.txt] w]
        puts -nonewline $channel $text
        close $channel
        check $folder $text
        lappend result $folder $text
    }
    return $result
}

proc arlen::ngspice::collect {channel folder} {
    variable pending
    variable failures
    variable outputs
    dict append outputs $folder [read $channel]
    if {![eof $channel]} {
        return
    }
    fconfigure $channel -blocking 1
    if {[catch {close $channel} message]} {
        lappend failures "ngspice: [file join $folder deck.sp] exited with an error: [lindex [split $message \n] 0]"
    }
    incr pending -1
}

# an ngspice error, an aborted analysis or a failed measurement fails the run. A failed gmin
# stepping passes only where source stepping then completes the operating point
proc arlen::ngspice::check {folder text} {
    set awaiting {}
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*warning: (dynamic |true |spice3 )?gmin stepping failed\s*$} $line]} {
            if {$awaiting eq ""} {
                set awaiting $line
            }
            continue
        }
        if {[regexp -nocase {^\s*note: source stepping completed\s*$} $line]} {
            set awaiting {}
            continue
        }
        if {[regexp -nocase {^\s*error|\merror:|aborted|failed!?\s*$|timestep too small|singular matrix} $line]} {
            fail "ngspice: [file join $folder deck.sp]: $line"
        }
    }
    if {$awaiting ne ""} {
        fail "ngspice: [file join $folder deck.sp]: $awaiting, and no source stepping completed after it"
    }
}

# name = value lines; every name must come once as a finite number, and a line that reads as a
# result but does not parse fails
proc arlen::ngspice::values {text names {where ngspice}} {
    set result {}
    foreach line [split $text \n] {
        if {![regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(.*?)\s*$} $line - name value]} continue
        if {$name ni $names} {
            fail "$where: unparsed line '$line'"
        }
        if {![string is double -strict $value] || [string match -nocase *nan* $value]
                || [string match -nocase *inf* $value]} {
            fail "$where: $name has the garbled value '$value'"
        }
        if {[dict exists $result $name]} {
            fail "$where: $name printed twice"
        }
        dict set result $name $value
    }
    foreach name $names {
        if {![dict exists $result $name]} {
            fail "$where: no value for $name"
        }
    }
    return $result
}

# a wrdata file written with wr_singlescale and wr_vecnames: a header of names, then rows of
# numbers; returns a dict of name and column
proc arlen::ngspice::columns {path names} {
    if {![file readable $path]} {
        fail "ngspice: $path not written"
    }
    set channel [open $path r]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    if {[llength $lines] < 2} {
        fail "ngspice: $path holds no data"
    }
    set header [lindex $lines 0]
    set width [llength $header]
    foreach name $names {
        if {$name ni $header} {
            fail "ngspice: $path has no column $name"
        }
    }
    set data [lrepeat $width {}]
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        if {[llength $line] != $width} {
            fail "ngspice: $path line $number: unparsed line '$line'"
        }
        set index 0
        foreach value $line {
            if {![string is double -strict $value] || [string match -nocase *nan* $value]
                    || [string match -nocase *inf* $value]} {
                fail "ngspice: $path line $number: garbled value '$value'"
            }
            lset data $index [concat [lindex $data $index] $value]
            incr index
        }
    }
    set result {}
    foreach name $names {
        dict set result $name [lindex $data [lsearch -exact $header $name]]
    }
    return $result
}
