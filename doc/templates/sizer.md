@GENERATOR@
# Sizer

The sizer sizes every device of fc_ota from a spec file, on the gm/ID, KF and resistor tables in
char/sg13g2 and the equation core. Its first half sets the currents, the input pair and the input
type; its second half sizes the other devices, the bias core and the start-up, applies the noise
remedies and writes the sizes file. `bin/arlen size SPEC` prints the steps below, writes them as a
Tcl dict to build/sizing/NAME.tcl and writes design/fc_ota.sizes.tcl, from which every view is
written (`bin/arlen write`) and which `make` signs off. The hand design of the first block is kept
in design/fc_ota_hand.sizes.tcl and builds with `make SIZES=design/fc_ota_hand.sizes.tcl`.
`bin/arlen sizer` (also `make sizer`) writes this note for spec/mems_readout.spec, and every
predicted figure below was computed when that command ran.

## Spec file

A spec file holds one `key value unit` line for each key, and lines starting with # are labels.
A missing, repeated or unknown key, a missing unit or one of another dimension, and a value that is
not a number, is zero, negative or outside its range stop ARLEN with the file and the line named,
before anything is written. The default spec:

@SPEC@

## Points

Every figure is predicted at the 15 points of the specification, the five corners at -20, 27 and
85 C. The core current is Ib = ln K / (R gm/ID) with the gm/ID of MB2 at its own density and R from
the resistor table at that point, so every branch current follows Ib by its ratio of units. A
device held at its width and length has its density ID L / W at each point, and its gm/ID, VGS and
saturation voltage are read there. A length above 10 um is read at its segment length.

The rules of the first half hold at the point of highest R:

@RULES@

## Currents

gm1 comes from the bandwidth limit with its margin and the load and output capacitance. The point
of highest R is taken from the resistor table, and among the MOS corners that the specification
pairs with that resistor corner the one with the lower peak gm/ID of the input type. M1 sits there
at a fixed share of its peak gm/ID, in weak to moderate inversion, which sets ID1. The gm1 of the
other 14 points is then predicted with M1 at its own densities, and ID1 and W1 are raised together
where one of them falls short. ID1 is a multiple of two units of Ib, with Ib at tt and 27 C within
the bias branch of the spec, and ID3 the whole number of units nearest 1.25 ID1; the second half
sets both again with each mirror read at its own drain voltages. The supply current is
predicted at all 15 points, and a total over the budget less its margin stops the sizer with every
branch current printed (review finding R1).

@CURRENTS@

## ID8 floor

ID8 = ID3 - ID1 is the difference of two mirrors of opposite type (case C1 of the design review
findings). The mirror errors come from the kit's matching coefficients, the threshold term times
gm/ID and the mobility term of each device over the square root of its gate area, for M3 against
its unit MB4 and for the tail M11 against MB1. The floor holds at every point, and ID3 is raised a
unit at a time until ID8 clears it. No later step may take ID8 below its floor.

@FLOOR@

## L1 and W1

L1 is the closed form of Eq. (9) of "Designing CMOS folded-cascode operational amplifier with
flicker noise minimisation", solved per bin by the equation core at the point of greatest predicted
noise, with the effective mobilities and the fitted KF at the working density of each device. W1
follows from ID1 and the density of M1 at L1, so a longer L1 widens the pair. The passes stop when
L1 moves by less than 0.1 % of itself, and from the third pass on a secant in log L takes them to the
answer.

@LENGTH@

## Polarity

Both variants are sized by the same code at their own optimum. The variant of lower predicted
noise at its worst point is chosen among those whose common-mode window is at least the step plus
its margin. The window of each point runs from VDS9 + VDSsat10 or VGS1 + VDSsat11, whichever is
higher, to VDD - VDSsat3 - VDSsat6, with the low-voltage cascode mirror of the signed-off design.
The first half takes VDS9 = VDS8 at a fixed margin above VDSsat8. For the hand column VDS8 comes
from its own cascode bias, I RB2 plus the source shift of M7 over MB6 read from the tables, which
is UT ln r in weak inversion with r the current density of MB6 over that of M7 (review finding
R13). Equal noise falls to the wider window.

@POLARITY@

The choice is @CHOICE@ (@RULE@).

## The rest of the amplifier

The second half holds each device at its drawn size and predicts it at every point. A mirror output
is read at the gate voltage of its reference and at its own drain voltage: the reference diode's VGS
comes from its density with VDS = VGS, and the output's density from that VGS at its own VDS and
length (the tail M11 at vcm less VGS1, M3 at VSD3, the sinks of the cascode biases at their drains).
Every device of one mirror is drawn in fingers of one width, because the kit's model carries a
different current per W/L in a finger of another width: in a probe of `make points` the core unit
MB1 in one 8.97 um finger against 3.97 um fingers of M11 gave ID1 at 0.70 of its prediction, and
at 0.99 with MB1 in two fingers of 4.49 um. VSD3 is (VSG(MB8) - VSG5) / n, with n of M5 from its peak gm/ID
plus @BODY_N@ for the body effect of M5, whose source sits VSD3 below its bulk; the figure was set
on a probe of `make points` at tt 27 C, ff 85 C and ss -20 C, where the plain n read VSD3 10 to
31 mV high. VDS8 is I RB2 plus the source shift
of M7 over MB6 read from the tables (review finding R13).

The rules of the second half:

@DESIGN_RULES@

The order: L8 against its limit (review finding R7), the core unit from the spread of the core
current (review finding R12), the core resistor, the tail trimmed in whole fingers of the unit so
that the least gm1 of the 15 points meets the target, ID3 in whole units of MB4 for ID8/ID1 of the
first half's rule and then over the ID8 floor, and then the devices that follow ID8: M8, the
cascodes, the mirror's cascode bias (MB6, M7 and RB2), the cascode bias of M5 and M6 (MB8) and the
start-up pull-up MS3. vcm is the centre of the predicted common-mode window, and a window under the
step plus its margin stops the sizer (review finding R2).

@DESIGN@

The devices, as design/fc_ota.sizes.tcl holds them:

@DEVICES@

Predicted at the 15 points, with vcm at its value above:

@POINTS@

## Noise remedies

While the predicted noise at the noise frequency misses the spec at its worst point, the remedies
run in the order of review case C2: where the thermal part of the worst point dominates, gm3 falls
(M3 and M4 one step of gm/ID lower, as many units, within the window) or ID1 rises (the tail one
step wider, within the budget); only then does ID8 fall (one unit of M3 less, not under the floor)
or W1 grow (within the pair's input capacitance and the folding-node pole). A step is kept only if
the predicted worst-point noise falls, and the remedies stop when no step is kept.

@REMEDIES@

## Predicted against signed off

Each row at its worst point: the prediction of the sizer, and the figure after extraction of the
Sign-off figures note, for the sizer's design and for the hand design.
@SIGNED_RUNS@
The predicted unity-gain bandwidth is the least gm1 over 2 pi (CL + Cout); the output edges are
the saturation edges VDS8 + VDSsat10 and VDD - VSD3 - VSDsat6, while the rows read the edges of
60 dB of gain, which lie beyond them (fc_ota hand sizing, Output swing). The sizer predicts neither
the gain, the phase margin, the start-up nor the area. Its worst point of the noise at 10 Hz is
ss_rlow 85 C, where the bench reads its worst at tt -20 C; the comparison of the predicted 1/f noise
with .noise point by point belongs to `make sweep` (arlen:I4 in signoff/pending).

@SIGNED@

## First half against the hand design

The hand column is the first half's model on design/fc_ota_hand.sizes.tcl, with its own resistor
of 47 segments, K and ratios of W/L. This model takes each mirror's ratio of W/L as its current
ratio, which the second half no longer does; its hand figures stand for comparison with the first
half's own.

@AGAINST@

## Current check

The second half's current model is checked against an operating point of each design's netlist as
a buffer at vcm, one ngspice run a point, which `bin/arlen sizer` runs: the sizer's design from the
sizes file it writes, and the hand design from design/fc_ota_hand.sizes.tcl, each netlist written
into the run folder. Ib, ID1 and the supply current must each lie within 10 % of the prediction.

@CHECK@

The predicted core current of the hand design at every point, by the second half's model:

@HAND_IB@

## Limits

The supply current holds the start-up pull-up at its predicted current and omits the mismatch tail
of the core. The sizer sets the pair's area by the noise optimum, not yet for the sensor of the
charge amplifier. Its rules for the cascode bias (the body term of M5, @BODY_N@, and the margins of
VSD3 and VDS8) were set against `make points` runs of the sizer's own design; the second spec's
design runs the schematic benches at tt and 27 C in tests/sizer.test.
