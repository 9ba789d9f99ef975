@GENERATOR@
# Sizer

The sizer sets the currents, the input pair and the input type of fc_ota from a spec file, on the
gm/ID, KF and resistor tables in char/sg13g2 and the equation core. `bin/arlen size SPEC` prints
the steps below and writes them as a Tcl dict to build/sizing/NAME.tcl. `bin/arlen sizer` (also
`make sizer`) writes this note for spec/mems_readout.spec, and every figure below was computed when
that command ran. The signed-off design is still the hand one of design/fc_ota.sizes.tcl. The
other devices, the bias core, the noise remedies and the sizes file follow in the second half of the
sizer.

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
where one of them falls short. ID1 is a multiple of four units of Ib, so that ID8/ID1 is exactly one
quarter, and Ib at tt and 27 C stays within the bias branch of the spec. The supply current is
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
from its own cascode bias, I RB2 + UT ln r with r the current density of MB6 over that of M7
(review finding R13). Equal noise falls to the wider window.

@POLARITY@

The choice is @CHOICE@ (@RULE@).

## Sized against the hand design

The hand column is the same model on design/fc_ota.sizes.tcl, with its own resistor of 47
segments, K and ratios of W/L. The model takes each mirror's ratio of W/L as its current ratio. In
the hand design the tail reference MB1 is a series stack at a lower drain voltage than M11, so the
simulated ID1 lies above the model's and ID8/ID1 well below it (`make points`, fc_ota hand sizing,
Currents and transconductance). The M8 term of the predicted noise of the hand design is therefore
too large.

@AGAINST@

The hand design's own figures after extraction, worst over the points of each row, are those of the
Sign-off figures note.

The current model is checked against an operating point of the hand design's netlist
(views/fc_ota.spice) as a buffer at vcm, one ngspice run a point, which `bin/arlen sizer` runs. The
core current Ib through MB1 must lie within 10 % of the prediction. ID1 and the supply current are
listed beside it and carry the mirror error of the stacked reference described above.

@CHECK@

The predicted core current of the hand design at every point:

@HAND_IB@

## Limits

The first half sizes M3, M8, M11 and the cascodes only by the rules above, for the window, the
mirror errors and the noise terms. Their final sizes, the bias core (unit, K and rppd segments),
the start-up, the noise remedies and the sizes file belong to the second half of the sizer. The
supply current holds the start-up branch at the allowance of the spec and omits the mismatch tail
of the core.
