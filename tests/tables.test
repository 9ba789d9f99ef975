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

test tables-gmid-vds {a drain voltage past the highest or under the lowest of the table is refused} -setup {
    useTables $cases
} -body {
    list [catch {arlen::tables::gmid nmos tt 27 0.401 1 22} high] $high [catch {arlen::tables::gmid nmos tt 27 0.199 1 22} low] $low
} -result {1 {tables: VDS 0.401 V outside the nmos tt 27 C table (0.2 to 0.4 V)} 1 {tables: VDS 0.199 V outside the nmos tt 27 C table (0.2 to 0.4 V)}}

# made-up rows at VDS 0.2 V: the same curve with half the current and four times gds/ID
test tables-gmid-between-vds {between two drain voltages the look-up blends linearly in VDS, log in the log columns} -setup {
    useTables $cases
} -body {
    set point [arlen::tables::gmid nmos tt 27 0.3 1 22]
    set quarter [arlen::tables::gmid nmos tt 27 0.25 1 22]
    set exact [arlen::tables::gmid nmos tt 27 0.2 1 22]
    list [near [dict get $point vgs_v] 0.23] [near [dict get $point gds_id_per_v] 2] \
        [near [dict get $quarter gds_id_per_v] [expr {4 ** 0.75}]] [near [dict get $exact gds_id_per_v] 4] \
        [near [dict get $point id_wl_a] [expr {[dict get $exact id_wl_a] * sqrt(2)}]]
} -result {1 1 1 1 1}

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

test tables-density-limits {a density just under the lowest or just above the highest of the sweep is refused} -setup {
    useTables $cases
} -body {
    lmap density {0.99e-9 1.01e-5} {
        list [catch {arlen::tables::density nmos tt 27 0.4 1 $density} message] \
            [string match "*outside the table at L 1 um*(1e-09 to 1e-05 A)" $message]
    }
} -result {{1 1} {1 1}}

# made-up curve at L 1 um: gm/ID 20 at 1e-9 A, its maximum 30 at 1e-8 A, 25 at 1e-7 A
test tables-density-weak-side {a density below the gm/ID maximum is read on the weak-inversion side} -setup {
    useTables $cases
} -body {
    set below [arlen::tables::density nmos tt 27 0.4 1 [expr {sqrt(1e-9 * 1e-8)}]]
    set above [arlen::tables::density nmos tt 27 0.4 1 [expr {sqrt(1e-8 * 1e-7)}]]
    list [near [dict get $below gmid_s_per_a] [expr {sqrt(20 * 30)}]] [near [dict get $below vgs_v] 0.05] \
        [near [dict get $above gmid_s_per_a] [expr {sqrt(30 * 25)}]]
} -result {1 1 1}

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

test tables-kf-outside-gmid {a gm/ID just under 8 S/A or just past the highest fitted point fails} -setup {
    useTables $cases
} -body {
    list [catch {arlen::tables::kf nmos tt 27 3 2 7.99} low] $low [catch {arlen::tables::kf nmos tt 27 3 2 30.01} high] $high \
        [catch {arlen::tables::kf nmos tt 27 1 2 22.01} other] $other
} -result {1 {tables: gm/ID 7.99 S/A outside the fitted range 8 to 30 S/A at nmos tt 27 C, L 2-5 um, W 1.5-4.5 um} 1 {tables: gm/ID 30.01 S/A outside the fitted range 8 to 30 S/A at nmos tt 27 C, L 2-5 um, W 1.5-4.5 um} 1 {tables: gm/ID 22.01 S/A outside the fitted range 8 to 22 S/A at nmos tt 27 C, L 0.13-2 um, W 1.5-4.5 um}}

test tables-kf-highest {KF just inside the highest fitted point, by gm/ID and by density, in bins of both row orders} -setup {
    useTables $cases
} -body {
    set result {}
    foreach l {3 8} {
        set byGmid [arlen::tables::kf nmos tt 27 $l 2 29.99]
        set byDensity [arlen::tables::kf nmos tt 27 $l 2 1.001e-9 density]
        lappend result [near [dict get $byGmid gmid] 29.99] [near [dict get $byDensity density] 1.001e-9] \
            [expr {[dict get $byDensity gmid] < 30 && [dict get $byDensity gmid] > 29.9}]
    }
    set result
} -result {1 1 1 1 1 1}

test tables-kf-density-past {a density just under the highest fitted point's or just above the 8 S/A row's fails} -setup {
    useTables $cases
} -body {
    list [catch {arlen::tables::kf nmos tt 27 3 2 0.999e-9 density} low] $low [catch {arlen::tables::kf nmos tt 27 3 2 1.001e-6 density} high] $high
} -result {1 {tables: ID/(W/L) 0.999e-9 A outside the fitted range 1e-9 to 1e-6 A at nmos tt 27 C, L 2-5 um, W 1.5-4.5 um} 1 {tables: ID/(W/L) 1.001e-6 A outside the fitted range 1e-9 to 1e-6 A at nmos tt 27 C, L 2-5 um, W 1.5-4.5 um}}

# made-up rows: the bin 2 to 5 um lists its rows by rising density, the bin from 5 um by falling
test tables-kf-density-between {KF between two rows of unequal density blends in log density, rows in either order} -setup {
    useTables $cases
} -body {
    set middle [expr {sqrt(1e-7 * 1e-6)}]
    set rising [arlen::tables::kf nmos tt 27 3 2 $middle density]
    set falling [arlen::tables::kf nmos tt 27 8 2 $middle density]
    set deep [arlen::tables::kf nmos tt 27 8 2 [expr {sqrt(1e-9 * 1e-8)}] density]
    list [near [dict get $rising kf] 1.05e-23] [near [dict get $rising gmid] 11.5] [near [dict get $falling kf] 1.45e-23] \
        [near [dict get $falling gamma] 0.75] [near [dict get $deep kf] 1.25e-23] [near [dict get $deep gmid] 26]
} -result {1 1 1 1 1 1}

test tables-kf-density-order {a bin whose gm/ID rises with density fails with the two rows} -setup {
    useTables $cases
} -body {
    arlen::tables::kf nmos ss 27 3 2 10
} -returnCodes error -result {tables: the nmos ss 27 C, L 2-5 um, W 1.5-4.5 um KF rows at ID/(W/L) 1e-6 and 1e-5 A do not fall in gm/ID}

test tables-kf-how {a KF look-up by another key or at a garbled point fails} -setup {
    useTables $cases
} -body {
    list [catch {arlen::tables::kf nmos tt 27 3 2 15 vgs} key] $key [catch {arlen::tables::kf nmos tt 27 3 2 abc} value] $value
} -result {1 {tables: a KF look-up by 'vgs' (gmid or density)} 1 {tables: a KF look-up at 'abc', which is not a positive number}}

test tables-kf-no-density {a KF table without its density column fails with the header line} -body {
    arlen::tables::read [file join $cases kf_nodensity.tsv] kf
} -returnCodes error -match glob -result {tables: *kf_nodensity.tsv line 3: no column id_wl_a}

test tables-kf-garbled-density {a KF table with a garbled density fails with its line} -body {
    arlen::tables::read [file join $cases kf_density_garbled.tsv] kf
} -returnCodes error -match glob -result {tables: *kf_density_garbled.tsv line 5: id_wl_a is 'x1e-7'}

test tables-missing-column {a table with a missing column fails with its name} -setup {
    useTables $cases
} -body {
    arlen::tables::kf pmos tt 27 3 2 15
} -returnCodes error -match glob -result {tables: *kf_pmos.tsv line 2: no column kf_eq_v2f}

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
        set kind [expr {[string match kf_check_* $name] ? "kf_check" : [string match kf_end_* $name] ? "kf_end" : [lindex [split $name _] 0]}]
        arlen::tables::read $path $kind
        set channel [open $path r]
        gets $channel first
        close $channel
        if {![string match "# generated by bin/arlen char*ngspice-*" $first]} {
            lappend bad $name
        }
    }
    list [llength [glob -directory $committed *.tsv]] $bad
} -result {25 {}}

test tables-committed-lookup {a look-up in the committed tables lands on the gm/ID asked for} -setup {
    useTables $committed
} -body {
    set point [arlen::tables::gmid nmos ss 85 0.4 8 15]
    list [near [dict get $point gmid_s_per_a] 15] [expr {[dict get $point vgs_v] > 0.1 && [dict get $point vgs_v] < 0.6}] \
        [expr {[arlen::tables::rppd wcs -20] > [arlen::tables::rppd bcs -20]}]
} -result {1 1 1}

test tables-committed-pair {the committed KF tables give KF_eq at the hand-sized pair's gm/ID at tt 27 C and ss -20 C} -setup {
    useTables $committed
} -body {
    set typical [arlen::tables::kf nmos tt 27 8 80 27.6]
    set cold [arlen::tables::kf nmos ss -20 8 80 34.2]
    set density [arlen::tables::kf nmos tt 27 8 80 1.632e-7 density]
    list [expr {[dict get $typical kf] > 1e-24 && [dict get $typical kf] < 1e-23}] \
        [expr {[dict get $cold kf] > 1e-24 && [dict get $cold kf] < 1e-23}] \
        [near [dict get $density gmid] 27.4 0.02] [dict get $typical l_bin] [dict get $typical w_bin]
} -result {1 1 1 5-inf 15-100}

test tables-vgs-between {a VGS between two rows blends linearly in VGS and in log for the log columns, against a hand blend} -setup {
    useTables $cases
} -body {
    set point [arlen::tables::vgs nmos tt 27 0.4 1 0.15]
    list [near [dict get $point id_wl_a] [expr {sqrt(1e-8 * 1e-7)}]] [near [dict get $point gmid_s_per_a] [expr {sqrt(30.0 * 25)}]] \
        [near [dict get $point vdsat_v] 0.13]
} -result {1 1 1}

test tables-vgs-outside {a VGS just past either end of the sweep is refused with the range} -setup {
    useTables $cases
} -body {
    list [catch {arlen::tables::vgs nmos tt 27 0.4 1 0.4001} high] $high [catch {arlen::tables::vgs nmos tt 27 0.4 1 -0.0001} low] $low \
        [near [dict get [arlen::tables::vgs nmos tt 27 0.4 1 0.3999] vgs_v] 0.3999]
} -result {1 {tables: VGS 0.4001 V outside the table at L 1 um, nmos tt 27 C, VDS 0.4 V (0 to 0.4 V)} 1 {tables: VGS -0.0001 V outside the table at L 1 um, nmos tt 27 C, VDS 0.4 V (0 to 0.4 V)} 1}

test tables-vgs-garbled {a VGS that is text or nan is refused} -setup {
    useTables $cases
} -body {
    list [catch {arlen::tables::vgs nmos tt 27 0.4 1 abc} text] $text [catch {arlen::tables::vgs nmos tt 27 0.4 1 nan} nan] $nan
} -result {1 {tables: VGS 'abc' is not a number} 1 {tables: VGS 'nan' is not a number}}

# made-up tables along L (tests/cases/tables_along): W bin 1.5-4.5 um at tt 27 C, samples at 0.51,
# 3.16 and 10 um, end devices at 0.13, 2 and 5 um and stacks of 20 and 60 um, each at 8, 15 and
# 22 S/A with densities 1e-6, 1e-7 and 1e-8 A; the 2 um device does not reach 22 S/A (peak 21)
set along [file join $root tests cases tables_along]

test tables-along-between {between two fitted lengths KF and gamma blend in log L, by density and by gm/ID} -setup {
    useTables $along
} -body {
    set weight [expr {log(1.0 / 0.51) / log(2.0 / 0.51)}]
    set byDensity [arlen::tables::kf nmos tt 27 1.0 2.6 1e-7 density along]
    set byGmid [arlen::tables::kf nmos tt 27 1.0 2.6 15 gmid along]
    list [near [dict get $byDensity kf] [expr {1.5e-24 + $weight * 1e-24}]] \
        [near [dict get $byDensity gamma] [expr {0.7 + $weight * 0.1}]] \
        [near [dict get $byGmid kf] [dict get $byDensity kf]] [dict get $byDensity lengths]
} -result {1 1 1 {0.51 2}}

test tables-along-stacks {between the two stacks of the open bin, in log L and in log density} -setup {
    useTables $along
} -body {
    set look [arlen::tables::kf nmos tt 27 40 2.6 [expr {sqrt(1e-7 * 1e-6)}] density along]
    set weight [expr {log(40.0 / 20) / log(60.0 / 20)}]
    list [near [dict get $look kf] [expr {6.5e-24 + $weight * 1e-24}]] [dict get $look lengths]
} -result {1 {20 60}}

test tables-along-edge {exactly 2.0 um reads the shared end device, 1.99989 um all but the same} -setup {
    useTables $along
} -body {
    set on [arlen::tables::kf nmos tt 27 2.0 2.6 1e-7 density along]
    set under [arlen::tables::kf nmos tt 27 1.99989 2.6 1e-7 density along]
    list [near [dict get $on kf] 2.5e-24] [dict get $on lengths] [dict get $on l_bin] \
        [dict get $under l_bin] [near [dict get $under kf] 2.5e-24 1e-4] [near [dict get $under kf] 2.5e-24]
} -result {1 {2 2} 2-5 0.13-2 1 0}

test tables-along-beyond {a length just past the longest stack is refused with the figure, one just under it is read} -setup {
    useTables $along
} -body {
    list [catch {arlen::tables::kf nmos tt 27 60.01 2.6 1e-7 density along} message] $message \
        [dict get [arlen::tables::kf nmos tt 27 59.99 2.6 1e-7 density along] lengths]
} -result {1 {tables: L 60.01 um beyond the longest fitted length 60 um at nmos tt 27 C, L bin 5-inf um, W 1.5-4.5 um} {20 60}}

test tables-along-common {a density or gm/ID outside the range common to the two devices is refused, one just inside is read} -setup {
    useTables $along
} -body {
    list [catch {arlen::tables::kf nmos tt 27 1.0 2.6 0.999e-7 density along} low] $low \
        [catch {arlen::tables::kf nmos tt 27 1.0 2.6 22 gmid along} high] $high \
        [near [dict get [arlen::tables::kf nmos tt 27 1.0 2.6 1.0001e-7 density along] density] 1.0001e-7] \
        [dict get [arlen::tables::kf nmos tt 27 0.3 2.6 22 gmid along] lengths]
} -result {1 {tables: ID/(W/L) 0.999e-7 A outside the range 1e-7 to 1e-6 A common to L 0.51 and 2 um at nmos tt 27 C, L bin 0.13-2 um, W 1.5-4.5 um} 1 {tables: gm/ID 22 S/A outside the range 8 to 15 S/A common to L 0.51 and 2 um at nmos tt 27 C, L bin 0.13-2 um, W 1.5-4.5 um} 1 {0.13 0.51}}

test tables-along-ends {the forms lower and upper read a bin's end devices alone, the longest stack for the open bin} -setup {
    useTables $along
} -body {
    lmap {l form} {8 lower 8 upper 3 lower 3 upper 1 upper} {
        set look [arlen::tables::kf nmos tt 27 $l 2.6 1e-7 density $form]
        list [dict get $look l] [expr {round([dict get $look kf] / 1e-26) / 100.0}]
    }
} -result {{5 4.0} {60 7.0} {2 2.5} {5 4.0} {2 2.5}}

test tables-along-form {a KF look-up of another form fails} -setup {
    useTables $along
} -body {
    arlen::tables::kf nmos tt 27 1 2.6 15 gmid middle
} -returnCodes error -result {tables: a KF look-up of form 'middle' (bin, along, lower or upper)}

test tables-along-missing-row {an end table without one of its rows fails with the row named} -setup {
    useTables [file join $root tests cases tables_along_missing]
} -body {
    arlen::tables::kf nmos tt 27 8 2.6 1e-7 density along
} -returnCodes error -match glob -result {tables: *tables_along_missing/kf_end_nmos.tsv has no row at tt 27 C, W 1.5-4.5 um, L 5 um, point 15}

test tables-along-garbled {an end table with a garbled KF fails with its line} -setup {
    useTables [file join $root tests cases tables_along_garbled]
} -body {
    arlen::tables::kf nmos tt 27 8 2.6 1e-7 density along
} -returnCodes error -match glob -result {tables: *tables_along_garbled/kf_end_nmos.tsv line 14: kf_eq_v2f is '6e-2x'}

test tables-along-unfilled {a row of a point not reached that holds figures fails with its line} -setup {
    useTables [file join $root tests cases tables_along_unfilled]
} -body {
    arlen::tables::kf nmos tt 27 8 2.6 1e-7 density along
} -returnCodes error -match glob -result {tables: *tables_along_unfilled/kf_end_nmos.tsv line 9: vgs_v is '0.3' in a row of a point not reached}

test tables-along-committed {the committed tables read along L at the hand pair's density from 0.13 to 60 um, and refuse 61 um} -setup {
    useTables $committed
} -body {
    set bad {}
    foreach l {0.13 0.3 1.99989 2 4 5 8 10 20 40 60} {
        set look [arlen::tables::kf nmos tt 27 $l 80 1e-7 density along]
        if {!([dict get $look kf] > 1e-24 && [dict get $look kf] < 2e-23)} {
            lappend bad $l
        }
    }
    list $bad [catch {arlen::tables::kf nmos tt 27 61 80 1e-7 density along} message] $message
} -result {{} 1 {tables: L 61 um beyond the longest fitted length 60 um at nmos tt 27 C, L bin 5-inf um, W 15-100 um}}

cleanupTests
