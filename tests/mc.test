package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root lib arlen mc.tcl]

set limitsText {include = "signoff/nokit.limits.toml"

[[corner]]
name = "tt"
process = "tt"

[[bench]]
name = "offset"
deck = "benches/offset.sp"

[[spec]]
name = "mc_offset"
about = "offset of each sample"
figure = "offset.vos_mv"
min = -6
max = 6
samples = 40

[[spec]]
name = "offset_3sigma"
figure = "offset.vos_mv"
max = 6
samples = 40
statistic = "3sigma"

[[spec]]
name = "mc_gain"
figure = "ac.gain_db"
min = 60
samples = 40
corners = ["ss_rlow"]
at = {temp = [85]}

[[spec]]
name = "dc_gain"
figure = "ac.gain_db"
min = 60
}

proc valuesOf {rows} {
    arlen::figures::values "row,where,value,unit,netlist\n[join $rows \n]\n"
}

test mc-limits-spec-only {only spec tables become rows, with their limits and samples} -body {
    set limits [arlen::mc::limits $limitsText]
    list [dict keys $limits] [dict get $limits mc_offset min] [dict get $limits mc_offset max] \
        [dict get $limits offset_3sigma statistic] [dict exists $limits dc_gain samples]
} -result {{mc_offset offset_3sigma mc_gain dc_gain} -6 6 3sigma 0}

test mc-limits-garbled {a limit that is no number fails} -body {
    arlen::mc::limits [string map {"min = 60\nsamples" "min = sixty\nsamples"} $limitsText]
} -returnCodes error -match glob -result {*unparsed line 'min = sixty'*}

test mc-limits-nameless {a spec table without its name fails} -body {
    arlen::mc::limits "\[\[spec\]\]\nfigure = \"ac.gain_db\"\nmin = 60\n"
} -returnCodes error -match glob -result {*without its name*}

test mc-limits-unparsed {a line that is no key and value fails} -body {
    arlen::mc::limits "\[\[spec\]\]\nname = \"x\"\nmin 60\n"
} -returnCodes error -match glob -result {*unparsed line 'min 60'*}

test mc-summary-hand {count, mean and sigma of four samples against a hand calculation} -body {
    set summary [arlen::mc::summary [valuesOf {
        {mc_offset,tt sample 1,-1.0,mV,layout}
        {mc_offset,tt sample 2,0.5,mV,layout}
        {mc_offset,tt sample 3,1.5,mV,layout}
        {mc_offset,tt sample 4,3.0,mV,layout}
    }] [arlen::mc::limits $limitsText]]
    set row [dict get $summary mc_offset]
    list [dict get $row count] [dict get $row mean] [format %.6f [dict get $row sigma]] \
        [dict get $row yield] [dict get $row point]
} -result {4 1.0 1.683251 1.0 {tt (layout)}}

test mc-yield-edges {a sample just past either limit is out, one on the limit is in} -body {
    set summary [arlen::mc::summary [valuesOf {
        {mc_offset,tt sample 1,-6.0001,mV,layout}
        {mc_offset,tt sample 2,-6,mV,layout}
        {mc_offset,tt sample 3,6,mV,layout}
        {mc_offset,tt sample 4,6.0001,mV,layout}
    }] [arlen::mc::limits $limitsText]]
    dict get $summary mc_offset yield
} -result 0.5

test mc-least-greatest-orders {least and greatest hold in both orders} -body {
    set limits [arlen::mc::limits $limitsText]
    set first [arlen::mc::summary [valuesOf {
        {mc_gain,ss_rlow temp=85 sample 1,59.9,dB,layout}
        {mc_gain,ss_rlow temp=85 sample 2,73.5,dB,layout}
    }] $limits]
    set second [arlen::mc::summary [valuesOf {
        {mc_gain,ss_rlow temp=85 sample 1,73.5,dB,layout}
        {mc_gain,ss_rlow temp=85 sample 2,59.9,dB,layout}
    }] $limits]
    lmap summary [list $first $second] {
        set row [dict get $summary mc_gain]
        list [dict get $row least] [dict get $row greatest] [dict get $row yield]
    }
} -result {{59.9 73.5 0.5} {59.9 73.5 0.5}}

test mc-statistic-skipped {a row judged by its statistic and a row without samples give no summary} -body {
    set summary [arlen::mc::summary [valuesOf {
        {mc_offset,tt sample 1,0.5,mV,layout}
        {offset_3sigma,"tt, 3sigma of 40 samples",-1.0,mV,layout}
        {dc_gain,tt temp=27,75,dB,layout}
    }] [arlen::mc::limits $limitsText]]
    dict keys $summary
} -result mc_offset

test mc-count {a row with fewer samples than drawn fails} -body {
    arlen::mc::summary [valuesOf {
        {mc_offset,tt sample 1,0.5,mV,layout}
        {mc_offset,tt sample 2,0.6,mV,layout}
    }] [arlen::mc::limits $limitsText] 3
} -returnCodes error -match glob -result {*row mc_offset has 2 samples, not 3*}

test mc-two-points {samples of one row at two points fail} -body {
    arlen::mc::summary [valuesOf {
        {mc_offset,tt sample 1,0.5,mV,layout}
        {mc_offset,ss sample 2,0.6,mV,layout}
    }] [arlen::mc::limits $limitsText]
} -returnCodes error -match glob -result {*more than one point*}

test mc-none {values without any sampled row fail} -body {
    arlen::mc::summary [valuesOf {{dc_gain,tt temp=27,75,dB,layout}}] [arlen::mc::limits $limitsText]
} -returnCodes error -match glob -result {*no row with mismatch samples*}

test mc-garbled-value {a nan sample fails} -body {
    valuesOf {{mc_offset,tt sample 1,nan,mV,layout}}
} -returnCodes error -match glob -result {*unparsed line*}

test mc-missing-file {a missing values file fails} -body {
    exec [info nameofexecutable] [file join $root lib arlen mc.tcl] 40 \
        [file join $root build run nokit values.csv] -- [file join $root signoff fc_ota.toml] 2>@1
} -returnCodes error -match glob -result {*not found*}

cleanupTests
