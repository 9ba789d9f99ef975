# runs every tests/*.test, or the named ones with an optional -match, in its own tclsh; a failing
# test named in tests/misses is a listed miss and does not fail the run
set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
cd $root

proc misses {path} {
    set result {}
    if {![file exists $path]} {
        return $result
    }
    set channel [open $path r]
    foreach line [split [read $channel] \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        dict set result [lindex $line 0] [join [lrange $line 1 end]]
    }
    close $channel
    return $result
}

set listed [misses [file join $here misses]]
set options {}
if {[set at [lsearch -exact $argv -match]] >= 0} {
    set options [lrange $argv $at $at+1]
    set argv [lreplace $argv $at $at+1]
}
set files [lsort [glob -nocomplain -directory $here *.test]]
if {[llength $argv] > 0 || [llength $options] > 0} {
    set files [lmap name $argv {file join $here $name.test}]
}
# the files run as many at a time as there are cores, each in its own tclsh, and their outputs are
# printed in the order of the files
proc collect {channel file} {
    global outputs running
    append outputs($file) [read $channel]
    if {[eof $channel]} {
        fconfigure $channel -blocking 1
        catch {close $channel}
        incr running -1
    }
}

if {[catch {exec nproc} workers] || ![string is integer -strict $workers] || $workers < 1} {
    puts "all: nproc gave no worker count"
    exit 1
}
# the longest files first, taking the size of a file for its length
set queue [lsort -command {apply {{a b} {expr {[file size $b] - [file size $a]}}}} $files]
set running 0
while {[llength $queue] > 0 || $running > 0} {
    while {$running < $workers && [llength $queue] > 0} {
        set queue [lassign $queue file]
        set outputs($file) ""
        set channel [open |[list [info nameofexecutable] $file {*}$options 2>@1] r]
        fconfigure $channel -blocking 0
        fileevent $channel readable [list collect $channel $file]
        incr running
    }
    vwait running
}

set passed 0
set failed 0
set skipped 0
set failures {}
set seenMisses {}
foreach file $files {
    set output [string trimright $outputs($file) \n]
    puts $output
    set failedHere {}
    foreach {- name} [regexp -all -inline -line {^==== (\S+) FAILED$} $output] {
        lappend failedHere $name
    }
    if {![regexp -line {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $output - total pass skip fail]} {
        incr failed
        lappend failures "[file tail $file]: no tcltest summary (crash or exit)"
        continue
    }
    incr passed $pass
    incr skipped $skip
    foreach name $failedHere {
        if {[dict exists $listed $name]} {
            lappend seenMisses $name
        } else {
            incr failed
            lappend failures "[file tail $file]: $name"
        }
    }
    if {$fail != [llength $failedHere]} {
        incr failed
        lappend failures "[file tail $file]: $fail failed but [llength $failedHere] named"
    }
}
dict for {name reason} $listed {
    if {[llength $argv] > 0 || [llength $options] > 0} break
    if {$name ni $seenMisses} {
        incr failed
        lappend failures "$name is listed in tests/misses but did not fail; remove it from the list"
    }
}
puts ""
foreach name $seenMisses {
    puts "listed miss: $name ([dict get $listed $name])"
}
foreach line $failures {
    puts "failed: $line"
}
puts "$passed passed, $failed failed, $skipped skipped"
exit [expr {$failed > 0}]
