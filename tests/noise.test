package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root lib arlen noise.tcl]
set chan [source [file join $root tests fixtures chan2001_kf_tables.tcl]]

# the document's setting: Cox 9.7e-4 F/m2 (9.7e-16 F/um2), mu_n/mu_p = 3; W and f only scale v2
set twoStage {input pmos mun_mup 3 l3 20 w3 100 w1 100 cox 9.7e-4 f 1}
set designPoint [dict merge $twoStage {l8 14 w8 64 id31 1.6 id81 0.6}]
set caseC3 [dict merge $twoStage {input nmos l8 1.2 w8 64 id31 1.25 id81 0.25}]

# fixed KF, no table; L8 = 200 um makes the M8 term (L1_2S / L8)^2 = 4e-4 against 2 in Eq. (9)
set fixedKf {kf1 2e-24 kf8 2e-24 kf3 6e-24 l3 20 l8 200 id31 2 id81 1 cox 1.5413e-2 w1 10 f 1}

# SG13G2 example of the general form, M1 at gm/ID 9 to 16 S/A where the KF fits hold
set kit {input nmos corner tt temp 27 f 10 w1 20 id1 3e-6 vds1 0.4 l3 20 gmid3 12 id3 3.75e-6
    vds3 0.4 l8 8 gmid8 12 id8 0.75e-6 vds8 0.2}

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

proc notesOf {result kind} {
    lmap note [dict get $result notes] {
        if {[dict get $note kind] ne $kind} continue
        set note
    }
}

# the least of Eq. (8) with one bin's KF on a 1 nm grid
proc gridMinimum {form params low high} {
    set best {}
    for {set i 0} {$low + $i * 0.001 <= $high} {incr i} {
        set l [expr {$low + $i * 0.001}]
        set value [arlen::noise::v2 $form $params $l]
        if {$best eq "" || $value < [lindex $best 1]} {
            set best [list $l $value]
        }
    }
    lindex $best 0
}

# a model with fixed answers per bin: bin -> {closed-form L1, least noise}, the noise rising as
# |L - L1| on either side
proc stub {answers what bin l} {
    lassign [dict get $answers $bin] length base
    switch -- $what {
        length {return $length}
        noise {return [expr {$base + abs($l - $length)}]}
    }
}

proc stubSolver {figures params} {
    set type [dict get $params input]
    dict create l1 [dict get $figures $type l1] w1 [dict get $figures $type w1] v2 [dict get $figures $type v2]
}

test noise-I1 {the document's tables, mu_n/mu_p = 3 and L3 = 20 um: 3.96 um, with 7.01 um and the 2.0 um edge as notes} -body {
    set result [arlen::noise::document_optimum 2s $chan $twoStage]
    set second [notesOf $result stationary]
    set edge [notesOf $result edge]
    list [dict get $result result] [near [dict get $result l1] 3.96 0.05] \
        [llength $second] [near [dict get [lindex $second 0] l] 7.01 0.05] \
        [llength $edge] [near [dict get [lindex $edge 0] l] 2.0 1e-9] [dict get [lindex $edge 0] side] \
        [expr {[dict get [lindex $edge 0] v2] < [dict get $result v2]}]
} -result {stationary 1 1 1 1 1 below 1}

test noise-I1-noise {v2 at the I1 optimum against Eq. (6) worked through: 2 KF1 / (Cox W1 f) * 2 / L1} -body {
    set result [arlen::noise::document_optimum 2s $chan $twoStage]
    set l1 [dict get $result l1]
    set hand [expr {2 * 7.84e-25 / (9.7e-4 * 100e-6 * 1) * 2 / ($l1 * 1e-6)}]
    near [dict get $result v2] $hand [expr {1e-9 * $hand}]
} -result 1

test noise-I2 {fixed KF1 = KF8 and KF3, ID3 = 2 ID1 = 2 ID8: L1_FC / L1_2S = 1/sqrt(2) to 1 %, both input types} -body {
    lmap type {pmos nmos} {
        set params [dict replace $fixedKf mu31 [arlen::noise::mobility_ratio $type 3]]
        set ratio [expr {[arlen::noise::l1_fc $params] / [arlen::noise::l1_2s $params]}]
        near $ratio [expr {1 / sqrt(2)}] [expr {0.01 / sqrt(2)}]
    }
} -result {1 1}

test noise-I2-literal {invariant I2 of the specification read literally, L1_FC = sqrt(2) L1_2S, to 1 %. Eq. (8) with ID3/ID1 = 2, ID8/ID1 = 1 and the M8 term dropped is 2 KF1 / (Cox W1 f) (1/L1 + 2 r L1 / L3^2) with r = KF3 mu3 / (KF1 mu1); its derivative vanishes at L1 = L3 / sqrt(2 r) = L1_2S / sqrt(2), so this case fails by a factor of 2} -body {
    set params [dict replace $fixedKf mu31 [arlen::noise::mobility_ratio pmos 3]]
    set ratio [expr {[arlen::noise::l1_fc $params] / [arlen::noise::l1_2s $params]}]
    near $ratio [expr {sqrt(2)}] [expr {0.01 * sqrt(2)}]
} -result 1

test noise-design-point {the document's folded cascode (L3 20 um, ID3/ID1 1.6, ID8/ID1 0.6) without and with M8 (L8 14 um) against a 1 nm grid of Eq. (8)} -body {
    lmap id81 {0 0.6} {
        set params [dict replace $designPoint id81 $id81]
        set result [arlen::noise::document_optimum fc $chan $params]
        set form [dict create kf1 [arlen::noise::table_value $chan pmos [dict get $result bin] 100] \
            kf3 6.67e-24 kf8 2.46e-24 mu31 3 id31 1.6 id81 $id81 l3 20 l8 14 cox 9.7e-4 w1 100 f 1]
        near [dict get $result l1] [gridMinimum fc $form 0.5 20] 0.002
    }
} -result {1 1}

test noise-design-point-document {without the M8 term the folded-cascode optimum is the document's 3.1 um} -body {
    set result [arlen::noise::document_optimum fc $chan [dict replace $designPoint id81 0]]
    list [dict get $result bin] [near [dict get $result l1] 3.1 0.05]
} -result {2-5 1}

test noise-C3 {NMOS input, L8 1.2 um, ID3/ID1 1.25, ID8/ID1 0.25: no bin holds its own solution, the 2.0 um edge comes back as an edge result} -body {
    set result [arlen::noise::document_optimum fc $chan $caseC3]
    list [dict get $result result] [dict get $result l1] [dict get $result winner side] \
        [llength [notesOf $result stationary]] [llength [notesOf $result outside-bin]]
} -result {edge 2 above 0 3}

test noise-least-first {two stationary points, the quieter in the lower bin} -body {
    set answers {0-2 {1.5 2} 2-inf {3 4}}
    set result [arlen::noise::stationary {0-2 2-inf} {0 inf} [list stub $answers]]
    list [dict get $result l1] [dict get $result bin] [dict get [lindex [notesOf $result stationary] 0] l]
} -result {1.5 0-2 3}

test noise-least-second {two stationary points, the quieter in the upper bin} -body {
    set answers {0-2 {1.5 4} 2-inf {3 2}}
    set result [arlen::noise::stationary {0-2 2-inf} {0 inf} [list stub $answers]]
    list [dict get $result l1] [dict get $result bin] [dict get [lindex [notesOf $result stationary] 0] l]
} -result {3 2-inf 1.5}

test noise-edges-both-orders {no stationary point and two edge minima: the quieter edge wins in either order} -body {
    # each bin's own solution lies in the next bin up, so the noise falls towards every upper edge
    set low {0.5-1 {2 1} 1-2 {3 2} 2-inf {1 3}}
    set high {0.5-1 {2 3} 1-2 {3 2.5} 2-inf {1 5}}
    lmap answers [list $low $high] {
        set result [arlen::noise::stationary {0.5-1 1-2 2-inf} {0.5 inf} [list stub $answers]]
        list [dict get $result result] [dict get $result l1]
    }
} -result {{edge 1} {edge 2}}

test noise-bin-lower-edge {a solution on a bin edge belongs to the upper bin} -body {
    set answers {0-2 {2 1} 2-inf {2 1}}
    set result [arlen::noise::stationary {0-2 2-inf} {0 inf} [list stub $answers]]
    list [dict get $result bin] [dict get $result l1] [dict get [lindex [notesOf $result outside-bin] 0] bin]
} -result {2-inf 2 0-2}

test noise-unsettled {a model whose closed form keeps moving is noted after ten passes} -body {
    set result [arlen::noise::stationary {1-inf} {1 inf} {apply {{what bin l} {
        expr {$what eq "length" ? ($l < 3 ? 4.0 : 2.0) : $l}}}}]
    list [dict get $result result] [dict get $result l1] [dict get [lindex [notesOf $result unsettled] 0] passes]
} -result {edge 1 10}

test noise-nothing {a model with neither a stationary point nor an edge minimum fails} -body {
    arlen::noise::stationary {1-inf} {1 inf} {apply {{what bin l} {
        expr {$what eq "length" ? ($l < 3 ? 4.0 : 2.0) : 1.0 / $l}}}}
} -returnCodes error -match glob -result {*no stationary point and no edge minimum between 1 and Inf um (kind unsettled*}

test noise-start {a bin whose middle lies outside the model's tables starts its passes at an edge that lies inside} -body {
    set result [arlen::noise::stationary {1-4} {1 4} {apply {{what bin l} {
        if {$l < 3} {
            return -code error -errorcode {ARLEN TABLES} "tables: made-up range"
        }
        expr {$what eq "length" ? 3.0 + 0.1 * ($l - 3.0) : 1.0 + abs($l - 3.0)}}}}]
    list [dict get $result result] [near [dict get $result l1] 3 1e-3]
} -result {stationary 1}

# a model whose closed form moves by 1 um on each of its first calls and then stays
proc counted {calls what bin l} {
    incr ::count
    if {$what eq "length"} {
        return [expr {2.0 + min($::count, $calls)}]
    }
    expr {abs($l - 2.0 - $calls)}
}

test noise-passes-limit {a bin that settles on the tenth pass is kept, one that needs an eleventh is noted and fails} -body {
    set ::count 0
    set ten [arlen::noise::stationary {1-inf} {1 inf} [list counted 10]]
    set ::count 0
    set eleven [catch {arlen::noise::stationary {1-inf} {1 inf} [list counted 11]} message]
    list [dict get $ten result] [dict get $ten winner passes] $eleven [string match "*kind unsettled*passes 10*" $message]
} -result {stationary 10 1 1}

# closed form 4 sqrt(L), as in weak inversion where mu1 grows with L1: plain passes halve the
# distance to 16 um each time and would need about 17 of them
test noise-weak-contraction {a contracting closed form that goes as a power of L settles through the secant within ten passes} -body {
    set result [arlen::noise::stationary {1-inf} {1 inf} {apply {{what bin l} {
        expr {$what eq "length" ? 4.0 * sqrt($l) : 1.0 + ($l - 16.0) ** 2}}}}]
    list [dict get $result result] [near [dict get $result l1] 16 1e-3] [expr {[dict get $result winner passes] <= 5}]
} -result {stationary 1 1}

test noise-secant-plain {a first, growing or turning pass keeps the plain pass, a shrinking one of one direction jumps to the power law's fixed point} -body {
    list [arlen::noise::secant {} 2 3] [arlen::noise::secant {1 2} 2 4] [arlen::noise::secant {1 4} 4 3] \
        [near [arlen::noise::secant {1 4} 4 6] [expr {4 ** (1 / (1 - log(1.5) / log(4)))}] 1e-9]
} -result {3 4 3 1}

test noise-gap {bins that leave a gap fail} -body {
    arlen::noise::stationary {0-2 3-inf} {0 inf} [list stub {}]
} -returnCodes error -match glob -result {*gap or overlap at 2 um*}

test noise-mobility-ratio {mu3/mu1 is mu_n/mu_p for a PMOS input and mu_p/mu_n for an NMOS input} -body {
    list [arlen::noise::mobility_ratio pmos 3] [expr {abs([arlen::noise::mobility_ratio nmos 4] - 0.25) < 1e-12}]
} -result {3.0 1}

test noise-polarity-nmos {unequal figures, NMOS quieter} -body {
    set figures {nmos {v2 1e-12 l1 4 w1 10} pmos {v2 2e-12 l1 2 w1 10}}
    set result [arlen::noise::polarity [list stubSolver $figures] {nmos {} pmos {}}]
    list [dict get $result choice] [dict get $result tie] [dict get $result figures]
} -result {nmos 0 {nmos 1e-12 pmos 2e-12}}

test noise-polarity-pmos {unequal figures, PMOS quieter} -body {
    set figures {nmos {v2 2e-12 l1 2 w1 10} pmos {v2 1e-12 l1 4 w1 10}}
    set result [arlen::noise::polarity [list stubSolver $figures] {nmos {} pmos {}}]
    list [dict get $result choice] [dict get $result tie]
} -result {pmos 0}

test noise-polarity-tie {equal figures are a tie, broken by the smaller gate area in either order, then by the stated rule} -body {
    set smallN {nmos {v2 1e-12 l1 2 w1 10} pmos {v2 1e-12 l1 4 w1 10}}
    set smallP {nmos {v2 1e-12 l1 4 w1 10} pmos {v2 1e-12 l1 2 w1 10}}
    set equal {nmos {v2 1e-12 l1 2 w1 10} pmos {v2 1e-12 l1 2 w1 10}}
    lmap figures [list $smallN $smallP $equal] {
        set result [arlen::noise::polarity [list stubSolver $figures] {nmos {} pmos {}}]
        list [dict get $result choice] [dict get $result tie] [string match "tie*" [dict get $result rule]]
    }
} -result {{nmos 1 1} {pmos 1 1} {nmos 1 1}}

test noise-polarity-tie-limit {figures 0.5e-6 apart are a tie, 2e-6 apart are not} -body {
    lmap v2 {1.0000005e-12 1.000002e-12} {
        set figures [dict create nmos [dict create v2 $v2 l1 4 w1 10] pmos {v2 1e-12 l1 2 w1 10}]
        set result [arlen::noise::polarity [list stubSolver $figures] {nmos {} pmos {}}]
        list [dict get $result choice] [dict get $result tie]
    }
} -result {{pmos 1} {pmos 0}}

test noise-curve-least {the least point of a curve, in either order} -body {
    list [arlen::noise::least {1 5 2 3 3 4}] [arlen::noise::least {3 4 2 3 1 5}] [catch {arlen::noise::least {}} message] $message
} -result {{2 3} {2 3} 1 {noise: no curve to search}}

test noise-polarity-document {C3 on the document's tables: both variants at their own optimum, the PMOS input quieter} -body {
    set result [arlen::noise::polarity [list arlen::noise::document_optimum fc $chan] [dict create nmos $caseC3 pmos $caseC3]]
    list [dict get $result choice] [expr {[dict get $result figures nmos] > [dict get $result figures pmos]}]
} -result {pmos 1}

test noise-polarity-missing {a missing variant fails} -body {
    arlen::noise::polarity [list stubSolver {}] {nmos {}}
} -returnCodes error -result {noise: no pmos variant}

# garbled input
test noise-negative-length {a negative length fails} -body {
    arlen::noise::document_optimum 2s $chan [dict replace $twoStage l3 -20]
} -returnCodes error -result {noise: l3 is -20, must be above zero}

test noise-zero-length {a zero L1 fails} -body {
    arlen::noise::v2_2s {kf1 1e-24 kf3 1e-24 mu31 3 l3 20 cox 1e-3 w1 10 f 1} 0
} -returnCodes error -result {noise: l1 is 0, must be above zero}

test noise-zero-kf {a zero KF fails, given or in a table} -body {
    set given [catch {arlen::noise::l1_2s {kf1 0 kf3 1e-24 mu31 3 l3 20}} first]
    set table $chan
    dict set table pmos lengths 2-5 {7.84e-25 7.84e-25 7.84e-25 0}
    set read [catch {arlen::noise::document_optimum 2s $table $twoStage} second]
    list $given $first $read $second
} -result {1 {noise: kf1 is 0, must be above zero} 1 {noise: pmos KF at L 2-5 um, W 100-inf um is 0, must be above zero}}

test noise-missing-row {a table without a row fails} -body {
    set table $chan
    dict unset table nmos lengths 2-5
    dict unset table pmos lengths 2-5
    list [catch {arlen::noise::document_optimum 2s $table $twoStage} pmos] $pmos \
        [catch {arlen::noise::document_optimum 2s $table [dict replace $twoStage input nmos l3 3]} nmos] $nmos
} -result {1 {noise: bins leave a gap or overlap at 2 um (5-inf)} 1 {noise: no pmos KF row for L 3 um}}

test noise-text-ratio {a ratio given as text fails} -body {
    arlen::noise::document_optimum fc $chan [dict replace $designPoint id31 1.6x]
} -returnCodes error -result {noise: id31 is '1.6x', not a number}

test noise-missing-key {a missing parameter fails} -body {
    arlen::noise::document_optimum fc $chan [dict remove $designPoint id81]
} -returnCodes error -result {noise: no value for id81}

test noise-input-type {an input type other than nmos or pmos fails} -body {
    arlen::noise::document_optimum 2s $chan [dict replace $twoStage input cmos]
} -returnCodes error -result {noise: input type 'cmos' is neither nmos nor pmos}

# general form on the SG13G2 tables
test noise-kit-fixed-point {the closed form with the mobilities and KF at L1 returns L1, in at most ten passes} -body {
    set result [arlen::noise::optimum $kit]
    set l1 [dict get $result l1]
    list [dict get $result result] [near [arlen::noise::l1_fc [dict get $result form]] $l1 [expr {1e-3 * $l1}]] \
        [expr {[dict get $result winner passes] <= 10}]
} -result {stationary 1 1}

test noise-kit-grid {second calculation: Eq. (8) frozen at L1 has its least value at L1 on a 1 nm grid} -body {
    set result [arlen::noise::optimum $kit]
    set l1 [dict get $result l1]
    near [gridMinimum fc [dict get $result form] [expr {$l1 / 2}] [expr {$l1 * 2}]] $l1 0.005
} -result 1

test noise-kit-terms {the flicker terms of the predicted curve in the bin form, written with gm from the tables, equal Eq. (8) written with effective mobilities} -body {
    set result [arlen::noise::optimum $kit]
    set terms [dict get [arlen::noise::predicted $kit [dict get $result l1] bin] terms]
    set flicker 0.0
    foreach name {m1 m3 m8} {
        set flicker [expr {$flicker + [dict get $terms $name flicker]}]
    }
    near $flicker [dict get $result v2] [expr {1e-6 * $flicker}]
} -result 1

test noise-kit-mobility {effective mobility at gm/ID 12 S/A and L 5 um, tt 27 C: NMOS above PMOS, and NMOS against the square law from the table's own row} -body {
    set n [arlen::noise::device nmos tt 27 0.4 5 12 1e-6]
    set p [arlen::noise::device pmos tt 27 0.4 5 12 1e-6]
    set point [arlen::tables::gmid nmos tt 27 0.4 5 12]
    set hand [expr {12.0 * 12.0 * [dict get $point id_wl_a] / (2 * 1.5413e-2)}]
    list [expr {[dict get $n mu] / [dict get $p mu] > 1.5}] [near [dict get $n mu] $hand [expr {1e-6 * $hand}]] \
        [expr {[dict get $n mu] > 0.005 && [dict get $n mu] < 0.05}]
} -result {1 1 1}

test noise-kit-second-simulation {one device's predicted density against its own .noise run in the characterisation's check table} -body {
    set table [arlen::tables::load kf_check nmos]
    set row {}
    foreach candidate [dict get $table rows] {
        lassign $candidate corner temp lbin wbin l w gmid point density gm sim
        if {$corner eq "tt" && $temp == 27 && $lbin eq "5-inf" && $wbin eq "15-100" && $point eq "15"} {
            set row $candidate
        }
    }
    lassign $row corner temp lbin wbin l w gmid point density gm sim
    set fit [arlen::tables::kf nmos tt 27 $l $w $gmid]
    set device [dict create type nmos w $w l $l gm $gm kf [dict get $fit kf] gamma [dict get $fit gamma]]
    set parts [arlen::noise::density $device 27 100]
    set predicted [expr {[dict get $parts flicker] + [dict get $parts thermal]}]
    list [llength $row] [expr {abs($predicted / $sim - 1) < 0.25}]
} -result {14 1}

test noise-kit-outside-fit {a pair whose density lies beyond the KF fits' peak at every length fails with the figures} -body {
    arlen::noise::optimum [dict replace $kit w1 80 id1 1e-8]
} -returnCodes error -match glob -result {*no stationary point and no edge minimum*ID/(W/L) * A outside the fitted range * A at nmos tt 27 C*}

test noise-kit-cox {KF tables that state different Cox for the two types fail} -setup {
    set saved $arlen::tables::cache
    set path [arlen::tables::path kf pmos]
    set table [arlen::tables::load kf pmos]
    dict set table notes cox_f_per_m2 1.6e-2
    dict set arlen::tables::cache $path $table
} -body {
    arlen::noise::optimum $kit
} -cleanup {
    set arlen::tables::cache $saved
} -returnCodes error -result {noise: the nmos and pmos KF tables state different Cox (1.5413e-2 and 1.6e-2 F/m2)}

test noise-kit-temperature {a temperature given as text fails} -body {
    arlen::noise::optimum [dict replace $kit temp hot]
} -returnCodes error -result {noise: temp is 'hot', not a number}

test noise-kit-missing {a missing operating point of M3 fails} -body {
    arlen::noise::optimum [dict remove $kit gmid3]
} -returnCodes error -result {noise: no value for gmid3}

cleanupTests
