package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root lib arlen tables.tcl]
set committed $arlen::tables::root
set cases [file join $root tests cases tables]

proc useTables {folder} {
    set arlen::tables::root $folder
    set arlen::tables::cache {}
}

proc near {value expected {tolerance 1e-9}} {
    expr {abs($value - $expected) <= $tolerance * max(abs($expected), 1e-30)}
}

# made-up table: L 1 and 4 um, gm/ID peaks after the first row at L 1 and at the first row at L 4
test tables-gmid-grid {a grid length returns its own curve, on the strong-inversion side of the peak} -setup {
    useTables $cases
} -body {
    set point [arlen::tables::gmid nmos tt 27 0.4 1 22]
    list [near [dict get $point vgs_v] 0.23] [near [dict get $point vdsat_v] 0.146] [near [dict get $point ft_hz] 1e8]
} -result {1 1 1}

test tables-gmid-between {between two lengths the look-up blends in log L, linear in VGS and log in fT} -setup {
    useTables $cases
} -body {
    set point [arlen::tables::gmid nmos tt 27 0.4 2 22]
    list [near [dict get $point vgs_v] [expr {(0.23 + 0.1 + 0.1 * 4 / 6.0) / 2}]] [near [dict get $point ft_hz] 1e7] \
        [near [dict get $point cgg_wl_ff_per_um2] 4]
} -result {1 1 1}

test tables-gmid-order {the lengths and the peak in the other order give the same point} -setup {
    useTables $cases
} -body {
    set point [arlen::tables::gmid nmos ss 27 0.4 2 22]
    list [near [dict get $point vgs_v] [expr {(0.23 + 0.1 + 0.1 * 4 / 6.0) / 2}]] [near [dict get $point ft_hz] 1e7]
} -result {1 1}

test tables-gmid-above-peak {a gm/ID above the peak is refused with the range} -setup {
    useTables $cases
} -body {
    arlen::tables::gmid nmos tt 27 0.4 1 31
} -returnCodes error -result {tables: gm/ID 31 S/A outside the table at L 1 um, nmos tt 27 C, VDS 0.4 V (8 to 30 S/A)}

test tables-gmid-leakage-side {a gm/ID reached only before the peak is not taken from there} -setup {
    useTables $cases
} -body {
    arlen::tables::gmid nmos tt 27 0.4 1 7
} -returnCodes error -match glob -result {*gm/ID 7 S/A outside the table at L 1 um*}

test tables-gmid-short {a length below the table is refused with its figure} -setup {
    useTables $cases
} -body {
    arlen::tables::gmid nmos tt 27 0.4 0.99 22
} -returnCodes error -result {tables: L 0.99 um outside the nmos table (1 to 4 um)}

test tables-gmid-long {a length above the table is refused with its figure} -setup {
    useTables $cases
} -body {
    arlen::tables::gmid nmos tt 27 0.4 4.01 22
} -returnCodes error -result {tables: L 4.01 um outside the nmos table (1 to 4 um)}

test tables-gmid-vds {a drain voltage that the table does not hold is refused} -setup {
    useTables $cases
} -body {
    arlen::tables::gmid nmos tt 27 0.5 2 22
} -returnCodes error -match glob -result {tables: VDS 0.5 V not in the nmos tt 27 C table (0.4 V)}

test tables-gmid-no-table {a corner without a table is refused} -setup {
    useTables $cases
} -body {
    arlen::tables::gmid nmos sf 27 0.4 2 22
} -returnCodes error -match glob -result {tables: no gm/ID table for nmos sf 27 C*not found*}

test tables-density-grid {a current density at a grid length returns its own row, between rows the blend is in log density} -setup {
    useTables $cases
} -body {
    set row [arlen::tables::density nmos tt 27 0.4 1 1e-7]
    set between [arlen::tables::density nmos tt 27 0.4 1 [expr {sqrt(1e-7 * 1e-6)}]]
    list [near [dict get $row gmid_s_per_a] 25] [near [dict get $between vgs_v] 0.25] \
        [near [dict get $between gmid_s_per_a] [expr {sqrt(25 * 15)}]]
} -result {1 1 1}

test tables-density-lengths {between two lengths the density look-up blends in log L, in either order of the rows} -setup {
    useTables $cases
} -body {
    lmap corner {tt ss} {
        near [dict get [arlen::tables::density nmos $corner 27 0.4 2 1e-6] gmid_s_per_a] [expr {sqrt(15 * 12)}]
    }
} -result {1 1}

test tables-density-limits {a density just below the gm/ID maximum, on the leakage side or just above the sweep is refused} -setup {
    useTables $cases
} -body {
    lmap density {0.99e-8 1e-9 1.01e-5} {
        list [catch {arlen::tables::density nmos tt 27 0.4 1 $density} message] \
            [string match "*outside the table at L 1 um*(1e-08 to 1e-05 A, from the gm/ID maximum up)" $message]
    }
} -result {{1 1} {1 1} {1 1}}

test tables-density-garbled {a density that is text, zero or negative is refused} -setup {
    useTables $cases
} -body {
    lmap density {abc 0 -1e-6} {
        catch {arlen::tables::density nmos tt 27 0.4 1 $density} message
        set message
    }
} -result {{tables: ID/(W/L) 'abc' is not a positive number} {tables: ID/(W/L) '0' is not a positive number} {tables: ID/(W/L) '-1e-6' is not a positive number}}

test tables-kf-bins {the KF table's bins in its own order} -setup {
    useTables $cases
} -body {
    arlen::tables::kf_bins nmos
} -result {lengths {0.13-2 2-5 5-inf} widths {0.15-1.5 1.5-4.5}}

test tables-bin-edge-length {a length on a bin edge goes to the upper bin} -setup {
    useTables $cases
} -body {
    list [dict get [arlen::tables::kf nmos tt 27 2 2 15] l_bin] [dict get [arlen::tables::kf nmos tt 27 1.999 2 15] l_bin] \
        [dict get [arlen::tables::kf nmos tt 27 5 2 15] l_bin]
} -result {2-5 0.13-2 5-inf}

test tables-bin-edge-width {a width on a bin edge goes to the upper bin, and below 1.5 um is the extension} -setup {
    useTables $cases
} -body {
    set upper [arlen::tables::kf nmos tt 27 1 1.5 15]
    set lower [arlen::tables::kf nmos tt 27 1 1.499 15]
    list [dict get $upper w_bin] [dict get $upper origin] [dict get $lower w_bin] [dict get $lower origin]
} -result {1.5-4.5 document 0.15-1.5 extension}

test tables-bin-outside-length {a length outside every bin fails} -setup {
    useTables $cases
} -body {
    arlen::tables::kf nmos tt 27 0.1 2 15
} -returnCodes error -result {tables: L 0.1 um is outside every bin (0.13-2, 2-5, 5-inf)}

test tables-bin-outside-width {a width outside every bin fails} -setup {
    useTables $cases
} -body {
    arlen::tables::kf nmos tt 27 1 4.5 15
} -returnCodes error -result {tables: W 4.5 um is outside every bin (0.15-1.5, 1.5-4.5)}

test tables-bin-missing-row {a bin that the table lacks at that point fails} -setup {
    useTables $cases
} -body {
    arlen::tables::kf nmos tt 27 8 1 15
} -returnCodes error -result {tables: no nmos KF rows at tt 27 C for L 5-inf um, W 0.15-1.5 um}

test tables-kf-between {KF between two gm/ID targets blends linearly, rows in either order} -setup {
    useTables $cases
} -body {
    set ordered [arlen::tables::kf nmos tt 27 3 2 11.5]
    set reversed [arlen::tables::kf nmos tt 27 8 2 11.5]
    list [near [dict get $ordered kf] 1.05e-23] [near [dict get $ordered gamma] 0.75] \
        [near [dict get $reversed kf] 1.45e-23] [near [dict get $reversed gamma] 0.75]
} -result {1 1 1 1}

test tables-kf-outside-gmid {a gm/ID outside the fitted targets fails} -setup {
    useTables $cases
} -body {
    list [catch {arlen::tables::kf nmos tt 27 3 2 7.9} low] $low [catch {arlen::tables::kf nmos tt 27 3 2 22.1} high] $high
} -result {1 {tables: gm/ID 7.9 S/A outside the fitted range 8 to 22 S/A} 1 {tables: gm/ID 22.1 S/A outside the fitted range 8 to 22 S/A}}

test tables-missing-column {a table with a missing column fails with its name} -setup {
    useTables $cases
} -body {
    arlen::tables::kf pmos tt 27 3 2 15
} -returnCodes error -match glob -result {tables: *kf_pmos.tsv has no column kf_eq_v2f}

test tables-no-generator {a table without its generator line fails} -body {
    arlen::tables::read [file join $cases rppd_no_generator.tsv] rppd
} -returnCodes error -match glob -result {*has no generator line}

test tables-garbled {a garbled number fails with its line} -body {
    arlen::tables::read [file join $cases rppd_garbled.tsv] rppd
} -returnCodes error -match glob -result {*line 4: heads_ohm is 'x132'}

test tables-nan {a nan fails} -body {
    arlen::tables::read [file join $cases rppd_nan.tsv] rppd
} -returnCodes error -match glob -result {*line 3: rsh_ohm_per_sq is 'nan'}

test tables-short-row {a short row fails as unparsed} -body {
    arlen::tables::read [file join $cases rppd_short_row.tsv] rppd
} -returnCodes error -match glob -result {*line 4: unparsed row 'typ 85 257'}

test tables-empty {a table of no rows fails} -body {
    arlen::tables::read [file join $cases rppd_empty.tsv] rppd
} -returnCodes error -match glob -result {*holds no rows}

test tables-missing-file {a missing table fails} -body {
    arlen::tables::read [file join $cases rppd_none.tsv] rppd
} -returnCodes error -match glob -result {*rppd_none.tsv not found}

test tables-cox {the committed KF tables state one Cox, the one of the fit} -setup {
    useTables $committed
    source [file join $root lib arlen char kit.tcl]
} -body {
    list [arlen::tables::cox nmos] [arlen::tables::cox pmos] [expr {[arlen::tables::cox nmos] == $arlen::char::cox}]
} -result {1.5413e-2 1.5413e-2 1}

test tables-cox-missing {a KF table without Cox fails} -setup {
    useTables [file join $root tests cases tables_nocox]
} -body {
    arlen::tables::cox nmos
} -returnCodes error -result {tables: the nmos KF table states no Cox}

test tables-cox-garbled-table {a KF table with a missing column fails before its Cox is read} -setup {
    useTables $cases
} -body {
    arlen::tables::cox pmos
} -returnCodes error -match glob -result {*no column kf_eq_v2f}

test tables-committed {every committed table reads, with its generator line naming ngspice} -setup {
    useTables $committed
} -body {
    set bad {}
    foreach path [glob -directory $committed *.tsv] {
        set name [file rootname [file tail $path]]
        set kind [expr {[string match kf_check_* $name] ? "kf_check" : [lindex [split $name _] 0]}]
        arlen::tables::read $path $kind
        set channel [open $path r]
        gets $channel first
        close $channel
        if {![string match "# generated by bin/arlen char*ngspice-*" $first]} {
            lappend bad $name
        }
    }
    list [llength [glob -directory $committed *.tsv]] $bad
} -result {23 {}}

test tables-committed-lookup {a look-up in the committed tables lands on the gm/ID asked for} -setup {
    useTables $committed
} -body {
    set point [arlen::tables::gmid nmos ss 85 0.4 8 15]
    list [near [dict get $point gmid_s_per_a] 15] [expr {[dict get $point vgs_v] > 0.1 && [dict get $point vgs_v] < 0.6}] \
        [expr {[arlen::tables::rppd wcs -20] > [arlen::tables::rppd bcs -20]}]
} -result {1 1 1}

cleanupTests
