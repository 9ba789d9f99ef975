@GENERATOR@
# Device characterisation

ARLEN characterises sg13_lv_nmos, sg13_lv_pmos and rppd itself, and the equation core and the sizer
read only these tables. `make char` runs `bin/arlen char`, @DECKS@ single-device ngspice decks with the kit's models
(cornerMOSlv.lib at tt, ss and ff, cornerRES.lib at res_typ, res_bcs and res_wcs, each at -20, 27
and 85 C) on nproc workers, one folder and one thread a deck, and writes the tables under
char/sg13g2. `bin/arlen report` then writes this note from the tables, so every figure below comes
from that run.

| table | contents |
|---|---|
| gmid_TYPE_CORNER_TEMP.tsv | gm/ID sweep of one type at one corner and temperature |
| kf_TYPE.tsv | KF_eq and gamma_eff per bin, corner, temperature and fit point, with gm/ID and ID/(W/L) |
| kf_check_TYPE.tsv | prediction of a second device in each bin against its own .noise run |
| kf_end_TYPE.tsv | KF_eq and gamma_eff of the end devices of every length bin, at each width bin's sample width |
| rppd.tsv | rppd sheet resistance and head resistance |

## gm/ID tables

Each deck holds devices of W = 10 um at the lengths @LENGTHS@ um and the drain voltages @VDS@ V,
all on one gate sweep from 0 to 1.2 V in @VGS_STEP@ mV steps. The source and bulk are grounded. A
PMOS row gives VSG, VSD and magnitudes, so both types read alike. The columns are gm/ID, ID/(W/L),
gds/ID, the saturation voltage of the model (vdss), Cgg/(W L) and fT = gm / (2 pi Cgg), where Cgg
includes both overlap capacitances. Points below threshold where leakage leaves gm or ID at or
below zero are dropped at the start of a sweep.

The look-up in lib/arlen/tables.tcl takes a type, corner, temperature, drain voltage, length and
either a gm/ID or a current density ID/(W/L). A gm/ID is read linearly on the strong-inversion
side of the curve's peak. A current density rises with VGS over the whole sweep, so it is read in
log density on both sides of the peak, and the weak-inversion side is reached without inverting
the flat top of the curve. Between the two nearest lengths the look-up blends in log L, and
between the two nearest drain voltages linearly in VDS (in log for gds/ID, ID/(W/L), Cgg/(W L) and
fT). A length outside the grid, a gm/ID beyond the curve, a density outside the sweep and a drain
voltage below the lowest or above the highest of the table are refused with the figure named.

The drain voltages from 0.05 to 0.15 V serve the devices of a high-swing mirror, which sit at
about 0.09 to 0.2 V at the edge of the output range. There gds/ID is set by exp(-VDS/UT) and is
read at its own voltage instead of at the 0.2 V edge of the grid.

## Flicker and white noise

The bins are the rows and columns of the document's Tables 1 and 2, each holding sizes from its
lower edge up to but not including its upper edge, plus a width bin below 1.5 um of the project's
own. A closed bin is sampled at its geometric centre and an open bin at twice its lower edge. Each
bin also has a check device between its sample and one edge.

@BINS@

Each device sits at |VDS| = @NOISE_VDS@ V with its gate set, from a 2 mV sweep in the same deck, to
gm/ID of @TARGETS@ S/A and to @FRACTIONS@ % of the device's own peak gm/ID (the points p90 to
p100). The peak is the greatest gm/ID of the sweep from 0 V, p100 sits at its VGS, and the other
fractions are read on the strong-inversion side. Fractions of the device's own peak are used
instead of fixed gm/ID or density targets, because the peak moves with type, corner and
temperature (about 26 S/A for sg13_lv_pmos at 85 C, 38 S/A for sg13_lv_nmos at -20 C), so a fixed
target would fall beyond the curve at one point and far below the peak at another. Every row
carries its own ID/(W/L), which the look-ups use as their axis. A CCVS of 1 ohm in the drain turns
the drain current noise into a noiseless voltage for .noise from 1 Hz to 1 GHz. With
Svg = Sid / gm^2,

    KF_eq     = mean over 1 to 10 Hz of (Svg - Swhite / gm^2) f Cox W L
    gamma_eff = Swhite / (4 k T gm)

where Swhite is the least of Sid - A/f over the frequencies at which the 1/f part A/f is at most
10 % of Sid, so the floor is read above the corner frequency. A first pass finds A without the
floor and the second takes the floor off. Near the peak of gm/ID the corner frequency of a large
device falls to about 10 Hz, and without the second pass the white floor would raise KF_eq there
by about a quarter. The fit and the equation core use one Cox, @COX@ F/m2 (3.9 eps0 over the 2.2404 nm oxide of sg13_lv_nmos). sg13_lv_pmos has a
thinner oxide, but KF_eq / (Cox W L) gives back the simulated Svg for either type as long as both
sides use the same value.

The KF look-up takes a bin, a corner, a temperature and either a gm/ID or a current density. The
bin's rows are ordered by density, along which gm/ID falls, and the look-up blends between two
rows in log density, a gm/ID being placed on that axis linearly between its two rows. It accepts
every point from 8 S/A up to the highest fitted point (p100) and refuses beyond with the figure
named.

### Along the length of a bin

Within a bin KF_eq still moves with length, so every bin is also fitted at its length ends, at the
bin's sample width and the same nine corner and temperature points: @END_LENGTHS@ um. A closed
bin's upper end is the next bin's lower edge itself, one device serving both bins, so every length
of a bin lies between fitted devices. The open bin is extended by series stacks of 10 um devices,
drawn as the netlist draws them, and a length beyond the longest stack is refused. A stack's gm/ID
is the slope of ln ID over 20 mV of the sweep, and its gm at each point the gain of its own noise
run. An end device is fitted at a fixed gm/ID only where that lies at most at @REACH@ % of its own
peak, and a point it does not reach is recorded with the peak, never filled: @MISSING_POINTS@.

The look-up along L (`arlen::tables::kf`, form along) reads KF_eq and gamma_eff of the two fitted
lengths around L, each at the same density or gm/ID, and blends them in log L; a target outside the
range common to the two devices is refused. The equation core's predicted curve reads it, so the
curve has no step at a bin edge. The closed form keeps one value a bin, as the document does.

Each fitted row of an end device is held against the bin's value read at the row's own ID/(W/L),
as end over bin. The table gives KF_eq of the lower end, the sample and the upper end at tt 27 C and
@REPORT_POINT@ S/A, and the greatest ratio either way over every corner, temperature, fit point and
end device, with where it occurs. A row outside the sample's fitted range of density has no bin
value and is counted apart. `bin/arlen report` makes the table from the committed tables, and
`make char` runs the end devices again.

@SPREAD@

A bin whose value misses one of its end devices by more than a factor of @SPREAD_FACTOR@ in power is
a listed miss in signoff/pending: @SPREAD_MISSES@. The document's bins are not changed. In the open
bin every such miss lies at the longest stack near the peak of gm/ID; with the @LONGEST@ um stack
left out, the greatest ratio is @WITHOUT_LONGEST@.

### At the working bias of the input pair

The input pair of fc_ota (L = @PAIR_L@ um, W = @PAIR_W@ um in the sizes file) lies in the length bin
@PAIR_LBIN@ um and the width bin @PAIR_WBIN@ um. The greatest figure over the nine corner and
temperature points is given with its point.

@WORKING@

PSP gives gamma_eff near the weak-inversion value n/2 for sg13_lv_nmos and well above 1 for
sg13_lv_pmos. KF_eq falls as gm/ID rises and levels off in weak inversion, so the fit at one bias
is not a constant of the device.

### Input type

Over every bin, corner, temperature and fit point, KF_eq of sg13_lv_pmos divided by that of sg13_lv_nmos is at
least @LEAST_RATIO@ and at most @GREATEST_RATIO@. The tables therefore favour @FAVOURED@ as the
input type. This agrees with the single-device comparison in "fc_ota hand sizing", section "Input
type". The document's Tables 1 and 2 give the PMOS device the lower coefficient, which does not
hold for the SG13G2 models.

### Second simulation

For each bin, corner, temperature and fit point, the fit of the sample device predicts the
gate-referred density at 100 Hz of the check device, KF_eq / (Cox W L f) + 4 k T gamma_eff / gm
with gm from the check device's own run, and the prediction is compared with the check device's
.noise. The check device sits at the same fit point of its own curve (a pNN row at NN % of its own
peak). A ratio within @CHECK_TOLERANCE@ % in power is a pass.

@CHECKS@

@CHECK_MISSES@

## rppd

Two bars of 0.5 um width, 10 and 20 um long, give the sheet resistance from their difference and
the head resistance of both contacts from the shorter bar.

@RESISTORS@

The sheet resistance is highest at @RESISTOR_HIGHEST@ and lowest at @RESISTOR_LOWEST@, a ratio of
@RESISTOR_SPREAD@.

## Limits

The noise decks hold |VDS| at one value, and the fit carries no drain-voltage dependence. In the
width bin below 1.5 um the check device of 0.238 um is noisier near the peak of gm/ID than the
sample of 0.474 um predicts, and these rows stand as misses of the second simulation
(arlen:char:narrow-check in signoff/pending). Between two drain voltages of the gm/ID table,
gds/ID is blended in log with a weight linear in VDS, which is within 3 % of a run at 0.3 V for
sg13_lv_nmos at 15 S/A but 15 % high for sg13_lv_pmos (tests/char.test, char-vds-between-pmos, a listed miss).
