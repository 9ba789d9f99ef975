# Output swing, attempt 3: a resistor of the same rppd in the bias diode branch

The devices of attempt 2 with RB2, 52 rppd segments of 0.5 um by 10 um as RB1 had then, under MB6
(0.45 um by 8 um). The drop across RB2 is the beta-multiplier current times a resistor of the
core's material, so VDS8 follows the bias current over corners and temperature. MB6 was chosen
from widths of 0.35 to 0.5 um in the same way as in attempt 1.

Variant: design/mirror/attempt3.tcl. Run: `make mirror`.

| figure | value | point |
|---|---|---|
| least window, the lesser of VDS8 - VDSsat8 and VDS7 - VDSsat7 | -41.4 mV | ff_rhigh, 85 C |
| least VGS8 - VDSsat8 - VDSsat7 | -14.4 mV | ff_rhigh, 85 C |

Outcome: the margin of M8 spans -3.8 to 27.0 mV over the 15 points against -4.9 to 31.8 mV in
attempt 2, so the tracking drop gives no narrower spread here. The window itself is set by the
devices and is below zero at ff_rhigh and 85 C as in attempt 2.

The table holds `make mirror` with the repaired bias core (a start-up pull-up on vbi and core units
of 8 um by 16 um, see the fc_ota hand sizing note, Start-up and Mismatch). The first run of this attempt, with the
earlier start-up, gave -26.9 mV and -7.2 mV, with M8 from -15.9 to 19.6 mV.
