# Output swing, attempt 2: M8 and M9 towards strong inversion, M7 and M10 in weak inversion

The low-voltage cascode mirror of attempt 1 with M8 and M9 at 0.5 um by 8 um, a fifth of the hand
sizing's W at the same length, so that VGS8 gains on VDSsat8, and M7 and M10 at 16 um by 1 um in weak
inversion, so that VDSsat7 is near its floor of about 4 UT. vbn comes from MB5 into MB6 of 0.2 um by 8 um,
chosen from widths of 0.15 to 0.6 um in the same way as in attempt 1.

Variant: design/mirror/attempt2.tcl. Run: `make mirror`.

| figure | value | point |
|---|---|---|
| least window, the lesser of VDS8 - VDSsat8 and VDS7 - VDSsat7 | -30.3 mV | ff_rhigh, 85 C |
| least VGS8 - VDSsat8 - VDSsat7 | -14.2 mV | ff_rhigh, 85 C |

Outcome: the best of the three attempts, but VGS8 - VDSsat8 - VDSsat7 is still negative at
ff_rhigh and 85 C, so no bias can hold the window there. Stronger inversion of M8 raises VDSsat8
nearly as fast as VGS8, and every millivolt of VDSsat8 adds to the lower output edge.

The table holds `make mirror` with the repaired bias core (a start-up pull-up on vbi and core units
of 8 um by 16 um, see the fc_ota hand sizing note, Start-up and Mismatch). The first run of this attempt, with the
earlier start-up, gave -14.0 mV (ff, -20 C) and -7.0 mV.
