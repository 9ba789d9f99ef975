@GENERATOR@
# Equation core

The equation core in lib/arlen/noise.tcl gives the input-pair length L1 of least flicker noise for
a fixed pair width W1. It follows Eq. (6) to (9) of "Designing CMOS folded-cascode operational
amplifier with flicker noise minimisation" and runs either on the document's own KF tables or on the
SG13G2 tables of the characterisation. `bin/arlen core` (also `make core`) writes this note from
doc/templates/equation_core.md, and every figure below was computed by the core when that command
ran.

## Closed form

The pair M1 sees the flicker noise of the folding sources M3, which are of the other type, and of
the mirror M8, which is of the same type. Referred to the input and counted for both halves, the
noise density at the frequency f is

    v2(L1) = 2 KF1 / (Cox W1 f) * (1 / L1 + S L1)

    S = KF3 mu3 / (KF1 mu1 L3^2)                                              two-stage
    S = (KF3 mu3 ID3 / (mu1 ID1 L3^2) + KF8 mu8 ID8 / (mu1 ID1 L8^2)) / KF1   folded cascode

and dv2/dL1 = 0 gives L1 = 1 / sqrt(S). Lengths and widths are in um, KF in V2 F, Cox in F/m2 and
v2 in V2/Hz. With ID8 = 0 the folded-cascode form drops the M8 term.

KF steps from one length bin to the next, so the closed form is solved once per bin with that bin's
KF1. A stationary point counts only inside its own bin [lower, upper), and the upper end of the last
bin counts where it closes the range of the model. The stationary point of least predicted noise
wins. The other stationary points and every minimum at a bin edge are listed with the result. An
edge is chosen only when no bin holds its own solution, and the result is then marked edge instead
of stationary.

| kind | meaning |
|---|---|
| stationary | closed-form L1 inside its own bin |
| edge | minimum of v2 at a bin edge (side below, above or both) or at an end of the range (side end) |
| outside-bin | closed-form L1 outside its own bin, not a candidate |
| outside-range | closed-form L1 outside the lengths that the model covers |
| unsettled | the passes of the general form did not converge |
| unevaluated | the tables refused a point of the bin, with their reason |

Side below is the limit of the lower bin's noise as L1 approaches the edge. A device exactly at the
edge already belongs to the upper bin, so a result on that side must be read as a length just under
the edge.

## The document's tables

The KF values are those of the document's Table 1 (NMOS) and Table 2 (PMOS). Its rows below @MERGED@ um
hold one value in both tables and form one bin here.

@KF_TABLES@

The cases below are those of the document, plus the long-M8 case of the relation to the two-stage
optimum. All of them use mu_n/mu_p = @MUN_MUP@, Cox = @COX@ F/m2 and f = @FREQUENCY@ Hz. The
widths only select the KF column, and the two-stage case has no M8.

@CASES@

### Two-stage optimum

The two-stage optimum is L1 = @2S_L1@ um in the bin @2S_BIN@ um, at v2 = @2S_V2@ V2/Hz. The
document reports @2S_REPORTED@ um.

@2S_CANDIDATES@

@2S_EDGES@

### Folded cascode

The folded-cascode design point of the document is solved without the M8 term and with M8 at
L8 = @FC_L8@ um and W8 = @FC_W8@ um. The document reports @FC_REPORTED@ um, which is nearer the result
@FC_CLOSER@. L8 = @FC_L8@ um is a reading of the equation-aided column of the document's
Table 4, whose text copy drops digits.

@FC_TABLE@

### Relation to the two-stage optimum

With ID3 = 2 ID1, ID8 = ID1, KF1 = KF8 and a long M8, the slope of Eq. (9) is twice that of the
two-stage form, and L1_FC = L1_2S / sqrt(2) = @INVERSE_ROOT@ L1_2S within one bin. The long-M8 case
stands for this with L8 = @RELATION_L8@ um, where the M8 term is @RELATION_SHARE@ of the M3 term.

@RELATION_TABLE@

@RELATION_WINNERS@

The document's text calls the folded-cascode length sqrt(2) times larger than the two-stage one.
This contradicts its Eq. (8) to (12), and the project lists the literal reading as a miss
(noise-I2-literal in tests/misses).

### No stationary point (case C3)

@C3_SENTENCE@

@C3_CANDIDATES@

The polarity proc evaluates case C3 with either input type at its own optimum and chooses
@POLARITY_CHOICE@ by its rule "@POLARITY_RULE@".

@POLARITY@

## SG13G2 tables

On the characterised tables the core uses the general form of Eq. (8). KF3 and KF8 come from the
KF tables at the gm/ID of M3 and M8, and each mobility is the effective value
mu = gm^2 / (2 Cox (W/L) ID) = (gm/ID)^2 ID/(W/L) / (2 Cox) from the gm/ID tables. M3 and M8 are held
at their gm/ID and current, and their widths follow. M1 has a fixed W1 and ID1, so its current
density ID1 L1 / W1 changes with L1, and its gm/ID and KF1 are both read at that density, which
stays a good key up to the peak of gm/ID. The closed form is therefore solved again with the
values at the new L1 until L1 moves by less than @SETTLE@ of itself, in at most @PASSES@ passes. The
passes of a bin start at its middle (the lower edge for the open last bin), or at another point of
the bin where the tables refuse that one. In weak inversion mu1 grows about as L1, so each plain
pass only halves the distance to the solution. Where two passes move L1 the same way and the second
moves it less, the next pass is taken at the secant of the last two in log L, the fixed point of a
closed form that goes as a power of L1, and a point there that the tables refuse is replaced by
the plain pass. A length above @SEGMENT@ um is a series stack as in the netlist; its gm/ID and
density are looked up at its segment length, and its KF_eq and gamma_eff at its drawn length.

The example runs at @KIT_CORNER@, @KIT_TEMP@ C and f = @KIT_F@ Hz with Cox = @KIT_COX@ F/m2. M1 has the
width of fc_ota's input pair and half the current of its tail of 15 units. M3 and M8 carry their
nominal currents (11 units and the difference) at the gm/ID that the gm/ID tables give the hand
design's devices at those currents.

@KIT_DEVICES@

The core returns the @KIT_RESULT@ result L1 = @KIT_L1@ um in the bin @KIT_BIN@ um@KIT_PASSES@.
There M1 works at gm/ID = @KIT_GMID1@ S/A with KF1 = @KIT_KF1@ V2 F, and mu3/mu1 = @KIT_MU31@ and
mu8/mu1 = @KIT_MU81@.

@KIT_CANDIDATES@

The predicted density at that L1 adds the flicker and thermal terms of each device, referred to the
input by 2 (gm / gm1)^2.

@KIT_TERMS@

The predicted curve is evaluated from @KIT_FROM@ to @KIT_TO@ um on a geometric grid of @KIT_STEP@ %
steps (@KIT_POINTS@ points), and its least point is compared with the closed form.

@KIT_COMPARE@

@KIT_WHY@

### The curve along the length of a bin

The predicted curve reads KF_eq and gamma_eff of every device along L (characterisation note,
section "Along the length of a bin"): between the two fitted lengths of the bin around each
length, in log L, at the device's own density. In the bin form, as the closed form reads them, the
value steps at each bin edge, and the steps put false minima on the curve. The table gives the
curve of the example both ways at every @ALONG_EVERY@th point of the grid, as input noise, from
`bin/arlen core`.

@ALONG_CURVES@

The least point of each curve, for the example and for the hand pair at ff, 27 C and 1 kHz (R17 of
the review table, where the bin form's least point is the step at 5 um):

@ALONG_LEAST@

### The closed form at the bin ends

The closed form keeps one KF_eq a bin, as the document does. A bin's value is not its value at
either end (characterisation note, section "Along the length of a bin"), so the closed form is
also solved with every bin's lower-end value and with every bin's upper-end value, the longest
stack standing for the open bin's upper end. The cases are the example above and the sizer's pair
(W1 = @SIZED_W1@ um, its currents and gm/ID at its worst noise point, from `bin/arlen size` on
spec/mems_readout.spec), each at 10 Hz and at the spec's noise frequency, from `bin/arlen core`.
The closed form holds flicker noise alone, so both frequencies give one answer.

@ENDS_TABLE@

@ENDS_CHANGED@

## Predicted against simulated noise

The core's predicted input noise of the hand-sized fc_ota is compared with the noise bench on its
schematic netlist. M1, M3 and M8 take their W and L from design/fc_ota_hand.sizes.tcl, and their
currents and drain voltages from the operating point of the same run, so gm/ID, KF_eq and
gamma_eff of each device are read at its own current density, KF_eq and gamma_eff in the bin form,
as the sizer reads them. The run is the noise bench of
benches/templates/noise.sp at vcm with the kit's corner sections, and `bin/arlen core` runs it
at each point. The pair's drain sits near 0.7 V, above the highest drain voltage of the gm/ID
tables (0.6 V), and is read at 0.6 V. The predicted density holds the terms of M1, M3 and M8 only.
A ratio in power outside 1/@CHECK_LIMIT@ to @CHECK_LIMIT@ is a miss.

@CHECK@

@CHECK_VERDICT@

The input pair at its own bias, from the same runs:

@PAIR_BIAS@

## Limits

The KF and gamma_eff fits cover gm/ID from @FIT_LOW@ S/A up to the peak of gm/ID of each device
(@FIT_HIGH@ S/A at most). A pair whose current density lies below that of the peak row at every
length still fails with the figures. In weak inversion the closed form lies well below the
minimum of the predicted curve, because the derivative behind Eq. (9) holds mu1 fixed, so the
curve minimum is the figure to size on there.
