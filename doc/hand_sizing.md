# fc_ota hand sizing

The first fc_ota is sized from hand calculations and single-device runs, so that every writer and
the sign-off flow work from design/fc_ota.sizes.tcl before the characterisation, the equation core
and the sizer exist. It is variant N of the high-swing folded cascode: an NMOS input pair, PMOS
folding sources with PMOS cascodes, and a self-biased NMOS cascode mirror, biased from an rppd beta
multiplier inside the block.

Operating points come from `make points` (design/op_points.sh, the schematic netlist at the 15
points, buffer at vcm). Pre-layout figures come from `signoff sim signoff/fc_ota.toml BENCH
--schematic`, and figures after extraction from `signoff run signoff/fc_ota.toml`.

## Input type

Both types were run as a single device of the input pair's size (W = 80 um, L = 8 um, 10 fingers) at
the input pair's current of 1.55 uA, tt and 27 C, with the drain near 0.6 V. The deck is
design/input_type.sp and the command is `make compare`.

| figure | sg13_lv_nmos | sg13_lv_pmos |
|---|---|---|
| gm (uS) | 42.8 | 32.8 |
| gm/ID (S/A) | 27.6 | 21.1 |
| input noise at 10 Hz (nV/rtHz) | 169 | 296 |
| input noise at 1 kHz (nV/rtHz) | 23.0 | 39.0 |
| white floor at 100 kHz (nV/rtHz) | 15.8 | 25.7 |

At equal gate area and current the NMOS device has 3.1 times less flicker power at 10 Hz and a 30 %
higher gm, so variant N is chosen. Its low threshold (VGS of about 0.2 V at gm/ID 25) also leaves the
wider common-mode window. The NMOS white floor agrees with 4 k T gamma / gm for gamma = n / 2 in weak
inversion: n = 1 / (UT gm/ID) = 1.40, gamma = 0.70, which gives 16.5 nV/rtHz against 15.8 simulated
(tests/compare.test holds this to 15 %).

## Currents and transconductance

The beta multiplier has a unit NMOS MB1 of 4 um by 8 um, MB2 of K = 4 units and 52 series rppd
segments of 0.5 um by 10 um (270 kohm of body at 260 ohm/sq). Its current is n UT ln K / R, and the
input pair's gm is ID1 / (n UT), so gm1 follows 1 / R and hardly moves with temperature. Every
current is a ratio of the core current Ib.

| branch | devices | ratio | tt, 27 C (uA) | worst point (uA) |
|---|---|---|---|---|
| core, unit side | MB1, MB3 | 1 | 0.200 | 0.290 (ff, 85 C) |
| core, K side | MB2, MB4, RB1 | 1 | 0.201 | 0.284 (ff, 85 C) |
| cascode bias | MB7, MB8 | 0.5 NMOS unit | 0.100 | 0.158 (ff, 85 C) |
| start-up | MS1, MS2, MS3, MSC | off when running | 0.001 | 0.017 (ff and ff_rhigh, 85 C) |
| tail | M11 | 15 | 3.26 | 4.89 (ff, 85 C) |
| folding sources | M3, M4 | 11 PMOS units each | 2.18 | 3.16 (ff, 85 C) |

The unit devices of the core are large because a threshold difference between MB1 and MB2 adds
directly to n UT ln K, which is only about 52 mV. The PMOS unit MB4 (and MB3) is 9 um by 20 um, so
that M3 and M4, 11 units each, sit in weak to moderate inversion (see Output swing). With units of 1 um by 2 um, 40 mismatch samples at
tt (`signoff sim signoff/fc_ota.toml ac --schematic --corner tt --samples 40`) gave a sigma of 7.4 %
in the unity-gain bandwidth and 5.4 % in the supply current. With 4 um by 8 um the same run gave
2.1 % and 1.5 %.

The unity-gain bandwidth needs gm1 = 2 pi 1 MHz (5 pF + about 0.2 pF) = 32.7 uS, and 36 uS with a
10 % margin, at the point of highest R. At ss, res wcs and -20 C, Ib is 0.150 uA and ID1 is 1.16 uA
(7.7 Ib, because the tail sits at a larger VDS than MB1). gm1 is 39.7 uS at gm/ID 34.1, so
UGB = 39.7 uS / (2 pi 5.2 pF) = 1.21 MHz, and the ac bench reads 1.14 MHz there
(`signoff sim signoff/fc_ota.toml ac --schematic`). Part of the difference is signal current lost
in the output conductance of M3, which sits just inside saturation at -20 C: every lower VSD3 tried
for the output swing lowered this figure. The supply current is 2 ID3 plus the bias. It is largest
at the point of lowest R and 85 C (ff, res bcs), where 2 x 3.16 + 0.29 + 0.28 + 0.16 + 0.02 =
7.07 uA against 7.08 uA from `make points` and the limit of 8 uA.

ID8 = ID3 - ID1 is the difference of two mirrors of opposite type. It is 0.54 uA at tt and 27 C but
moves from 0.38 to 0.77 uA over the 15 points, and ID8/ID1 from 0.271 (ff_rhigh, 85 C) to 0.407
(ss_rlow, -20 C) in the column id8_id1 of `make points`, because the PMOS and NMOS mirrors drift
apart over corners. Mismatch adds to this, which the mc rows of the sign-off
configuration cover (case C1 of the design review findings).

## Common-mode window

The buffer benches put INP, INN and OUT at one voltage. The lower edge is set by the output branch of
the mirror (VGS8 + VDSsat10) and by VGS1 + VDSsat11, the upper edge by VDD - VSD3 - VSDsat6, so the
window is the output swing of the next section intersected with the input range. M3 and M4 sit at
gm/ID of 18.8 S/A at tt and 27 C (15.0 at ff and 85 C, 23.2 at ff_rhigh and -20 C, `make points`),
weaker than the 10 to 14 S/A of review finding R2, because the PMOS cascode bias now holds VSD3 just
above VDSsat3 at every point. `make window` (design/window.sh) reads the open-loop gain at 1 Hz
against vcm at the 15 points:

| vcm (V) | 0.35 | 0.40 | 0.45 | 0.50 | 0.55 | 0.60 | 0.65 | 0.70 | 0.75 | 0.80 | 0.85 | 0.90 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| least gain (dB) | 49.3 | 60.4 | 69.7 | 73.0 | 73.6 | 74.0 | 74.4 | 74.5 | 74.1 | 71.8 | 62.1 | 47.3 |

`make window` interpolates the edges in dB between the last level inside and the first outside, and
gives a window with at least 60 dB from 0.398 to 0.857 V about vcm (0.46 V wide, against 0.40 to
0.73 V before the output stage was reworked). vcm stays at 0.55 V, where the
charge amplifier sits, 0.15 V above the lower edge. The sizer is to put vcm at the centre (R2).

## Cascode mirror

The mirror is the self-biased cascode, M7 and M8 both diode-connected, rather than the low-voltage
cascode of the document's Fig. 2. The low-voltage form takes the gates of M8 and M9 from the drain of
M7 and biases M7 and M10 from a separate branch, which lowers the drain of M9 from VGS8 to about
VDSsat8. It needs VDSsat8 < VDS8 < VGS8 - VDSsat7, a window no wider than VGS8 - VDSsat8 - VDSsat7.
With sg13_lv_nmos that width is negative at ff_rhigh and 85 C, where the threshold of an 8 um
device is lowest and the saturation voltage of the PSP model stays at about 4 UT even in weak
inversion.

`make mirror` (design/mirror.sh) runs the buffer at vcm at the 15 points for the design and for each
attempt in design/mirror and prints VDS - VDSsat of M7 to M10, with VDSsat the model's own (vdss).
Three forms were tried, each biased by the branch MB5 (one unit of MB4) into MB6, and each has a
record of its own (Output swing, attempt 1 to 3).

| attempt | M8, M9 | M7, M10 | bias of M7 and M10 | least window (mV) | least width (mV) |
|---|---|---|---|---|---|
| 1 | 2.4 um by 8 um | 8 um by 2 um | MB6 0.75 um by 8 um | -42.4 (ss_rlow, 85 C) | -72.3 (ff_rhigh, 85 C) |
| 2 | 0.5 um by 8 um | 16 um by 1 um | MB6 0.2 um by 8 um | -14.0 (ff, -20 C) | -7.0 (ff_rhigh, 85 C) |
| 3 | 0.5 um by 8 um | 16 um by 1 um | MB6 0.45 um by 8 um on 52 rppd segments | -26.9 (ff_rhigh, 85 C) | -7.2 (ff_rhigh, 85 C) |

The window is the lesser of the M8 and M7 margins at a point, and the width is VGS8 - VDSsat8 -
VDSsat7. No attempt holds the window at every point, so the self-biased form stays and the lower
output edge stays at VGS8 + VDSsat10. For the signed-off mirror `make mirror` prints the same
margins (the window column does not apply). Its M7 margin is below zero at ff_rhigh and 85 C
(-12.3 mV), because the VGS of a diode in weak inversion is smaller than that saturation voltage. The diode still
sets its own current, so this is no fault of the mirror. `make test` runs `make mirror` before the
sign-off.

## Output swing

The dc_gain row is read by the ac bench with OUT at vcm. The swing bench
(benches/templates/swing.sp) reads the gain across the output range instead. It holds OUT with the LC servo of the ac bench at 51 levels
from 0.10 to 1.10 V, shifted from vcm by a source in the servo, and reads the open-loop gain at 1 Hz
at each. The post script lib/arlen/swing.tcl takes the run of levels at or above 60 dB that holds
vcm and interpolates its edges in dB. The rows output_low (at most 0.30 V) and output_high (at least
0.85 V) are judged at the 15 points.

The upper edge is VDD - VSD3 - VSDsat6. The PMOS cascode gate comes from the diode MB8, so
VSD3 = VSG(MB8) - VSG5. In the hand sizing MB8 was 0.35 um by 20 um in strong inversion, and VSD3
grew with temperature about twice as fast as the saturation voltage of M3, which left M3 far inside
saturation at 85 C, where the upper edge is lowest. MB8 is now 0.3 um by 5 um in moderate inversion,
at half a unit current from MB7. M3 and M4 were widened from 33 um to 99 um, and M5 and M6 from 8 um
to 32 um, so that both sit in weak inversion with their VDSsat near its floor. `make points` gives
VSD3 from 127 mV (ff_rhigh, -20 C) to 218 mV (ss_rlow, 85 C) against a VDSsat of the drain-side M3
device from 103 to 151 mV, a margin of 25 to 34 mV at -20 C and 58 to 67 mV at 85 C.

The cascode bias was chosen against two figures that pull apart: the upper edge at 85 C falls as VSD3
grows, and the unity-gain bandwidth at ss and -20 C falls as VSD3 shrinks and M3 leaves saturation.
Variants were run with `signoff sim signoff/fc_ota.toml ac|swing --schematic` on copies of the
sizes file. With M3 at 33 um a strong-inversion MB8 of up to 1 um by 20 um gave no more than 0.83 V;
with M3 at 99 um, 1.5 um by 20 um gave 0.87 V but only 0.81 MHz at ss and -20 C. A series rppd of
8 to 96 segments between VDD and MB8 gave about the same as the moderate-inversion diode alone, and
at 96 segments made every run of the extracted block about ten times slower, so it was left out.

| figure | hand sizing | now |
|---|---|---|
| lower edge, worst of 15 points | 0.379 V (ss_rlow, -20 C) | 0.378 V (ss_rlow, -20 C) |
| upper edge, worst of 15 points | 0.739 V (ff, 85 C) | 0.871 V (ss_rlow, 85 C) |
| least range | 0.372 V | 0.494 V |

Both columns are on the schematic (`signoff sim signoff/fc_ota.toml swing --schematic`, the hand
sizing at commit e255413 with the swing bench added). After extraction the hand sizing gave 0.3788 V
and 0.7396 V at the same points (`signoff sim signoff/fc_ota.toml swing` at e255413); the figures of
the present block after extraction are in the sign-off figures note.

At tt and 27 C, tests/swing_hand.test compares the edges with the saturation edges from the
operating point: the lower edge 0.328 V against VDS9 + VDSsat10 = 0.400 V, and the upper edge
0.943 V against VDD - VSD3 - VSDsat6 = 0.926 V. The gain edge lies beyond the saturation edge,
because the gain falls by 14 dB before the row is missed. The same test holds the mirror study's
M8 and M7 margins to 25 mV of a hand estimate, VDSsat = 2 UT sqrt(IC + 0.25) + 3 UT with IC from the
operating point's gm/ID and n = 1.3 (M8: 143.2 mV against 134.1 mV, M7: 97.8 mV against 102.6 mV).

The lower edge misses its row by 78 mV on the schematic and stays in signoff/pending as out of
reach, with the three attempts of the previous section as its records.

## Lengths

| device | L (um) | reason |
|---|---|---|
| M1, M2 | 8 | flicker area, see the noise terms below |
| M3, M4 | 20 | two 10 um devices in series, flicker of the folding sources |
| M8, M9 | 8 | flicker, below the L8 limit of 9.6 um |
| M5, M6, M7, M10 | 2 | output resistance of the cascodes |
| MB8 | 5 | moderate inversion at half a unit current, sets VSD3 |
| M11, MB1, MB2, MB7 | 8 | matching of the core and the tail mirror |

L8 limit (review finding R7). The mirror pole gm8 / (2 pi 2 cgg8) at ss and 85 C must stay above
three times the unity-gain bandwidth there (3 x 1.157 MHz = 3.47 MHz, ac bench on the schematic).
M8 at 3 um by 10 um gave 3.16 MHz in an earlier sizing, so M8 and M9 are 2.4 um by 8 um at the same
W/L. At 0.595 uA `make points` gives gm8 = 7.26 uS, cgg8 = 115 fF and a pole of 5.04 MHz. At fixed
gm/ID and current the pole scales with 1 / L8 squared, so the limit for this NMOS mirror is
8 um x (5.04 / 3.47)^0.5 = 9.6 um.

No device is longer than 10 um. The writer turns the 20 um of M3, M4, MB3 and MB4 into two 10 um
devices in series with their gates joined.

## Noise at 1 kHz

Hand estimate at tt and 27 C from the single-device runs above. Flicker density scales with 1 / (W L)
at equal bias, so the NMOS device gives 279 nV2/Hz x 640 um2 and the PMOS device 860 nV2/Hz x 640 um2
of flicker power at 1 kHz. Thermal terms are 4 k T gamma / gm with gamma 0.7 for NMOS and 1.3 for
PMOS, and gm from `make points` (gm1 = 45.6 uS, gm3 = 41.1 uS, gm8 = 8.27 uS).

| term | device density (nV2/Hz) | gain to input | input (nV2/Hz) |
|---|---|---|---|
| M1, M2 | 279 + 255 = 534 each | 1 | 1067 |
| M3, M4 | 278 + 525 = 803 each | (gm3/gm1)^2 = 0.812 | 1304 |
| M8, M9 | 9302 + 1404 = 10706 each | (gm8/gm1)^2 = 0.033 | 704 |
| total | | | 3076, so 55.5 nV/rtHz |

The noise bench reads 55.3 nV/rtHz at tt and 27 C on the schematic. The folding sources are the
largest term. Widening them from 33 um to 99 um cut their flicker density to a third, and their
thermal term, which grows with gm3, is now the larger part.

## Crossings

The specification's corners pair the resistor extremes with ss and ff. `make crossings`
(design/crossings.sh) runs the op, ac, stb and noise benches on the schematic at sf and fs against
both resistor extremes at -20 and 85 C, and prints the worst of each figure:

| figure | worst at the eight crossings | point |
|---|---|---|
| open-loop gain | 73.92 dB | sf, res bcs, 85 C |
| unity-gain bandwidth | 1.126 MHz | sf, res wcs, -20 C |
| phase margin | 71.2 deg | fs, res bcs, 85 C |
| input noise at 1 kHz | 62.66 nV/rtHz | sf, res wcs, 85 C |
| supply current | 6.847 uA | fs, res bcs, 85 C |

All five meet their rows. The start-up, swing and stretch benches are not run at the crossings.

## Figures

The figures after RC extraction are in the sign-off figures note, which `make figures` copies from
the spec table that `signoff run signoff/fc_ota.toml` leaves. Before extraction
(`signoff sim signoff/fc_ota.toml BENCH --schematic`) the worst points are 73.6 dB (ss_rlow, 85 C),
1.136 MHz (ss, -20 C), 70.2 deg (ff, 85 C), 64.4 nV/rtHz (ss, 85 C), 7.08 uA (ff, 85 C, `make
points`), 0.378 V and 0.871 V for the output edges (ss_rlow, -20 C and 85 C), and 0 us of start-up at
every point.

The kit's antenna deck and the density and fill rules are not run on fc_ota (ARLEN README, Checks
that are not run).

The unity-gain bandwidth and the upper output edge have the least margin among the rows that are
met, and they trade against each other through VSD3. The lower output edge is out of reach with this
mirror (see Output swing).

The stretch row of the charge amplifier misses its bound after extraction (sign-off figures note). Its
noise gain is not 11 but 1 + (10 pF + Cin) / 1 pF. On the schematic of the hand sizing at tt and
27 C the output noise was 13.9 times the input noise, which puts Cin at about 2.9 pF, and an ngspice
breakdown of the noise contributions in the chargeamp deck put the largest terms on the gate current
of M2. A smaller input pair trades this against the flicker noise of the pair, and the row stays in
signoff/pending until the sizer makes that trade.
