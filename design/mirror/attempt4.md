# Output swing, attempt 4: a cascode bias that follows VDSsat8

The low-voltage cascode mirror with its bias diode MB6 at a fixed current density ratio to M7, over
RB2 of the core's rppd. MB5 (one unit of MB4) feeds the core current Ib into MB6 and RB2. MB6 and M7
share gate and bulk and differ in source, so in weak inversion

    VDS8 = Ib RB2 + UT ln r,   r = (Ib / (W/L)6) / (ID8 / (W/L)7)

The first term is n UT ln K times RB2 / RB1 for the core's own current, free of the resistor
corner, and the second is free of mobility, so VDS8 rises with temperature as VDSsat8 does. M7 and
M10 are 32 um by 1 um (4 fingers) in weak inversion, MB6 is 1.6 um by 2 um, so that r is 16 at tt
and 27 C. M8 and M9 are 4 um by 8 um. RB2 is 0.5 um by 720 um in 36 segments of 20 um.

Variant: design/mirror/attempt4.tcl, which became the hand design (now design/fc_ota_hand.sizes.tcl).
The figures of this record were made on the hand design; `make mirror` now applies the variants to
the sizer's design, and `make mirror SIZES=design/fc_ota_hand.sizes.tcl` makes them again.
Runs: `make mirror`, and `signoff sim signoff/fc_ota.toml BENCH --schematic` with the variant
applied to the sizes file, then `signoff run signoff/fc_ota.toml` on the extracted block.

## Sizing steps

RB2 and the width of M8 were chosen from 62, 72 and 82 segments and widths of 3, 4, 6 and 8 um by
the least margin of M8 in `make mirror` and the rows of the swing, ac, stb and noise benches on the
schematic. A wider M8 lowers VDSsat8 and its flicker noise, but at ff and 85 C its VGS8 falls below
VDSsat8, and VDS8 can never exceed VGS8 in this mirror, so the margin of M8 turns negative there
from 6 um up. More segments raise every margin and the lower edge of the output range together.

| M8 width (um) | RB2 segments | least margin of M8 (mV) | output_low, worst (V) | dc_gain, worst (dB) | phase_margin, worst (deg) | noise_1k, worst (nV/rtHz) |
|---|---|---|---|---|---|---|
| 8 | 62 | -21.4 | 0.2546 | 70.46 | 68.06 | 59.16 |
| 4 | 72 | 10.9 | 0.2622 | 71.45 | 70.09 | 61.05 |
| 4 | 82 | 14.5 | 0.2709 | 71.65 | 70.03 | 61.06 |
| 3 | 72 | 14.4 | 0.2653 | 71.54 | 70.87 | 61.87 |

The first candidate also ran the op, offset, step, start-up, cmrr, psrr and chargeamp benches on the
schematic, and all their rows but the charge amplifier's stretch row were met. The other three
candidates ran only the four benches of the table.

The rows were run with RB2 in segments of 10 um. The row of 4 um and 72 segments was taken and
drawn as 36 segments of 20 um, whose resistance is 1.3 % lower because it has half the heads: with
72 nodes in series the operating point of the noise bench at ss and 85 C started from a singular
matrix (node rb2_n44), a warning that the project's ngspice runner refuses. The
figures below are those of the 36 segments. The layout generator draws every resistor part in
pieces of at most 12 um, so RB2 is drawn as 72 pieces of 10 um, which LVS merges in series, and the
extracted netlist holds 72 nodes in the chain. Its runs are about four times slower than those of
the first block: the ac deck of the extracted block at tt and 27 C, run again outside signoff,
took 15.2 s against 3.8 s, most of it in the factoring of the larger matrix.

## Margins

`make mirror` gives the saturation margins VDS - VDSsat from the model's vdss at the 15 points.
M8, M9 and M10 bind. M7 is information: it sits on the diode side at low impedance, so a margin
below zero shifts the mirror ratio (an offset, judged by the offset row) but leaves the output
resistance at OUT to M9 and M10.

| margin | least (mV) | point |
|---|---|---|
| M8 | 10.6 | ff_rhigh, 85 C |
| M9 | 25.8 | ss_rlow, -20 C |
| M10 | 209.8 | ff, 85 C |
| M7 (information) | -115.8 | ff_rhigh, 85 C |

## VDS8 against its hand figure

`make cascode` runs one operating point of the netlist at each of six points and sets VDS8 against
Ib RB2 plus three forms of the source shift of M7 over MB6: UT ln r, the shift read from the gm/ID
tables (the integral of d ln ID / (n gm/ID) from the density of M7 to that of MB6, which is UT ln r
in weak inversion), and that shift times n.

| point | VDS8 simulated (mV) | Ib RB2 (mV) | r | Ib RB2 + UT ln r (mV) | with the tables' shift (mV) | with the shift times n (mV) |
|---|---|---|---|---|---|---|
| tt 27 C | 158.6 | 75.5 | 16.11 | 147.4 | 154.3 | 171.8 |
| ss 85 C | 184.5 | 91.5 | 15.66 | 176.4 | 185.7 | 206.6 |
| ss -20 C | 130.7 | 62.0 | 14.98 | 121.1 | 126.1 | 139.9 |
| ff 85 C | 175.1 | 94.8 | 17.51 | 183.2 | 192.8 | 216.7 |
| ss_rlow 85 C | 189.8 | 94.4 | 14.93 | 177.8 | 189.4 | 210.4 |
| ff_rhigh 85 C | 163.0 | 92.8 | 18.99 | 183.7 | 191.2 | 215.3 |

Plain UT ln r is 8 to 12 mV low where M7 is saturated, because MB6 at about 0.26 uA of ID/(W/L)
is already near moderate inversion. The tables' shift lies within 5 mV there, and the shift times n
is 9 to 22 mV high, so the source difference carries no factor n (review finding R13). At ff and
ff_rhigh, 85 C, the simulated figure is 18 to 28 mV below the tables' one, because M7 works in its
linear region there (M7's margin above). tests/sizer.test holds the tt 27 C row to 6 mV
(sizer-cascode-vds8-run).

## Rows

Schematic, `signoff sim signoff/fc_ota.toml BENCH --schematic` on the variant, worst over the 15
points:

| row | self-biased mirror | attempt 1 | attempt 2 | attempt 3 | attempt 4 |
|---|---|---|---|---|---|
| output_low (V) | 0.3723 | 0.3160 | 0.3712 | 0.3682 | 0.2615 |
| output_high (V) | 0.8668 | 0.8585 | 0.8673 | 0.8658 | 0.8659 |
| dc_gain (dB) | 74.01 | 63.72 | 73.45 | 70.02 | 71.42 |

The attempts were run on today's bias core and cascode bias, with every mirror device of each
attempt given in its own file (design/mirror) and the self-biased mirror of the first block in
design/mirror/self_biased.tcl. Attempt 4 holds output_low at all 15 points with 38 mV to spare.
The worst points of all three rows are ss_rlow and 85 C.

## After extraction

`signoff run signoff/fc_ota.toml` meets output_low at all 15 points on the extracted block, with
its worst point at ss_rlow and 85 C as on the schematic, and every binding row with it. The figures
are those of the Sign-off figures note, which `make figures` copied from that run (commit 1f54640);
the note now holds the sizer's design.
