namespace eval arlen {}

# string is double also takes nan and inf, which no figure may be
proc arlen::finite {value} {
    expr {[string is double -strict $value] && $value == $value && abs($value) < Inf}
}

# mean and sample sigma of a list of figures
proc arlen::spread {values} {
    set count [llength $values]
    set mean [expr {[tcl::mathop::+ {*}$values] / double($count)}]
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + ($value - $mean) ** 2}]
    }
    list $mean [expr {$count > 1 ? sqrt($sum / ($count - 1)) : 0.0}]
}
