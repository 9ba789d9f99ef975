package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root lib arlen spec.tcl]

set default [file join $root spec mems_readout.spec]
set cases [file join $root tests cases]
set scratch [file join /tmp arlen-spec-[pid]]
file mkdir $scratch

# the default spec with the lines of the given keys replaced
proc variant {changes} {
    set channel [open $::default r]
    set lines [split [read $channel] \n]
    close $channel
    set lines [lmap line $lines {
        set key [lindex [regexp -inline {^\S+} $line] 0]
        expr {[dict exists $changes $key] ? "$key [dict get $changes $key]" : $line}
    }]
    makeFile [join $lines \n] variant.spec $::scratch
}

proc malformed {name} {
    file join $::cases spec_$name.spec
}

test spec-default {the default spec reads with every key in its canonical unit} -body {
    set spec [arlen::spec::read $default]
    list [dict get $spec noise_frequency] [dict get $spec unity_gain_bw] \
        [dict get $spec window_margin] [dict get $spec ugb_margin] \
        [dict get $spec lines output_high] [expr {[dict get $spec path] eq $default}] \
        [llength [lmap key [arlen::spec::keys] {dict get $spec $key}]]
} -result {1000.0 1000000.0 0.05 0.1 15 1 22}

test spec-keys {the keys come in file order with their canonical units} -body {
    list [lrange [arlen::spec::keys] 0 2] [arlen::spec::unit noise_frequency] \
        [arlen::spec::unit ugb_margin] [arlen::spec::unit input_noise]
} -result {{supply load_cap current_budget} Hz fraction nV/rtHz}

foreach {key line expected} {
    supply {1200 mV} 1.2
    load_cap {500 fF} 0.5
    load_cap {0.02 nF} 20.0
    bias_branch {100 nA} 0.1
    current_budget {0.1 mA} 100.0
    noise_frequency {100 Hz} 100.0
    unity_gain_bw {2 MHz} 2000000.0
    unity_gain_bw {500 kHz} 500000.0
    l3 {130 nm} 0.13
    input_noise {0.08 uV/rtHz} 80.0
    start_up {500 ns} 0.5
    start_up {0.1 ms} 100.0
    id8_keep {25 %} 0.25
    window_margin {1 mV} 0.001
    phase_margin {90 deg} 90.0
    dc_gain {1.2e2 dB} 120.0
} {
    test spec-unit-$key-[lindex $line 1] "$key $line reads as $expected [arlen::spec::unit $key]" -body {
        dict get [arlen::spec::read [variant [list $key $line]]] $key
    } -cleanup {
        removeFile variant.spec $scratch
    } -result $expected
}

foreach {name line pattern} {
    missing_key 0 {no line for key area}
    repeated_key 23 {*key step repeated, first given on line 12}
    unknown_key 10 {*unknown key 'dc_gian'}
    bad_unit 6 {*unit 'uF' is not one of l3's (nm, um)}
    missing_unit 3 {*no unit after 'load_cap 5'}
    negative 4 {*current_budget -8 uA is negative}
    zero 26 {*bias_branch 0 uA is zero}
    nan 13 {*value 'NaN' of input_noise is not a decimal number}
    inf 11 {*value '-Inf' of unity_gain_bw is not a decimal number}
    out_of_range 2 {*supply 2.5 V lies outside 0.8 to 1.6 V}
    just_past 12 {*phase_margin 90.01 deg lies outside 30 to 90 deg}
    garbled 17 {*expected 'key value unit', found 'start_up 100 us max'}
    order 15 {*output_high 0.85 V must lie above output_low 0.9 V and below supply 1.2 V}
} {
    set where [expr {$line ? "[malformed $name] line $line" : [malformed $name]}]
    test spec-case-$name "spec_$name.spec fails naming the file and line" -body {
        arlen::spec::read [malformed $name]
    } -returnCodes error -match glob -result "spec: $where: $pattern"
}

test spec-errorcode {a failure carries the error code ARLEN SPEC} -body {
    catch {arlen::spec::read [malformed zero]} - options
    dict get $options -errorcode
} -result {ARLEN SPEC}

test spec-spellings {no spelling of nan or inf, nor hex or words, passes as a value} -body {
    lmap value {nan inf -inf Infinity +Inf 0x10 1e3x twelve 1,5} {
        catch {arlen::spec::read [variant [list supply "$value V"]]} message
        string match "*line 2: value '$value' of supply is not a decimal number" $message
    }
} -cleanup {
    removeFile variant.spec $scratch
} -result {1 1 1 1 1 1 1 1 1}

test spec-leading-zero {a leading zero is decimal, not octal} -body {
    dict get [arlen::spec::read [variant {l8 {010 um}}]] l8
} -cleanup {
    removeFile variant.spec $scratch
} -result 10.0

test spec-missing-file {a missing file fails naming it} -body {
    arlen::spec::read [file join $cases spec_absent.spec]
} -returnCodes error -match glob -result "spec: [file join $cases spec_absent.spec]: cannot be read*"

file delete -force $scratch
cleanupTests
