# Output swing, attempt 1: low-voltage cascode mirror with the hand-sized devices

The mirror of the document's Fig. 2 in its low-voltage form. M8 and M9 take their gates from the
drain of M7, and M7 and M10 take vbn from MB5 (one unit of MB4) into the diode MB6 of reduced W/L
(0.75 um by 8 um). M7, M8, M9 and M10 keep the sizes of the hand sizing (M8 and M9 at 2.4 um by
8 um, M7 and M10 at 8 um by 2 um). This is the form of the first try that the hand sizing
mentions. MB6 is the width, of 0.2 to 0.8 um, whose worse margin of M8 and M7 was least negative in
runs of design/mirror.sh on copies of the sizes, made before the folding sources were widened.

Variant: design/mirror/attempt1.tcl, applied to the design's sizes file by design/mirror.sh.
Run: `make mirror` (schematic netlist, buffer at vcm, 15 points).

| figure | value | point |
|---|---|---|
| least window, the lesser of VDS8 - VDSsat8 and VDS7 - VDSsat7 | -51.5 mV | ff_rhigh, 85 C |
| least VGS8 - VDSsat8 - VDSsat7 | -78.0 mV | ff_rhigh, 85 C |

Outcome: no bias of M7 and M8 holds both in saturation at every point, because VGS8 - VDSsat8 -
VDSsat7 is below zero at ff_rhigh and 85 C. The form was not taken, and OUT stays above
VGS8 + VDSsat10 of the self-biased mirror.

The table holds `make mirror` with the repaired bias core (a start-up pull-up on vbi and core units
of 8 um by 16 um, see the fc_ota hand sizing note, Start-up and Mismatch). The first run of this attempt, with the
earlier start-up, gave -42.4 mV (ss_rlow, 85 C) and -72.3 mV.
