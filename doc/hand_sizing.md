# fc_ota hand sizing

The first fc_ota is sized from hand calculations and single-device runs, so that every writer and
the sign-off flow work from one sizes file before the characterisation, the equation core and the
sizer exist. Since the sizer writes design/fc_ota.sizes.tcl, the hand design is kept in
design/fc_ota_hand.sizes.tcl and still builds with `make SIZES=design/fc_ota_hand.sizes.tcl`. Every
figure of this note was made on the hand design; a study named here runs it again with the same
`SIZES=design/fc_ota_hand.sizes.tcl`. It is variant N of the high-swing folded cascode: an NMOS input pair, PMOS
folding sources with PMOS cascodes, and a low-voltage NMOS cascode mirror with a cascode bias of its
own, biased from an rppd beta multiplier inside the block.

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

The beta multiplier has a unit NMOS MB1 of 8 um by 16 um (two 4 um fingers, two 8 um devices in
series), MB2 of K = 4 units and 47 series rppd segments of 0.5 um by 10 um (244 kohm of body at
260 ohm/sq). Its current is n UT ln K / R, and the
input pair's gm is ID1 / (n UT), so gm1 follows 1 / R and hardly moves with temperature. Every
current is a ratio of the core current Ib.

| branch | devices | ratio | tt, 27 C (uA) | worst point (uA) |
|---|---|---|---|---|
| core, unit side | MB1, MB3 | 1 | 0.204 | 0.283 (ff, 85 C) |
| core, K side | MB2, MB4, RB1 | 1 | 0.205 | 0.284 (ff, 85 C) |
| cascode bias | MB7, MB8 | 0.5 NMOS unit | 0.105 | 0.156 (ff, 85 C) |
| mirror cascode bias | MB5 into MB6 and RB2 | 1 PMOS unit | 0.204 | 0.281 (ff, 85 C) |
| start-up pull-up | MS3 into MS2 | not a ratio (see Start-up) | 0.067 | 0.092 (ff_rhigh, -20 C) |
| tail | M11 | 15 | 3.42 | 4.84 (ff, 85 C) |
| folding sources | M3, M4 | 11 PMOS units each | 2.22 | 3.06 (ff, 85 C) |

The unit devices of the core are large because a threshold difference between MB1 and MB2 adds
directly to n UT ln K, which is only about 38 mV at ss and -20 C (`make share`). The PMOS unit MB4 (and MB3) is 9 um by 20 um, so
that M3 and M4, 11 units each, sit in weak to moderate inversion (see Output swing). With units of 1 um by 2 um, 40 mismatch samples at
tt (`signoff sim signoff/fc_ota.toml ac --schematic --corner tt --samples 40`) gave a sigma of 7.4 %
in the unity-gain bandwidth and 5.4 % in the supply current. With 4 um by 8 um the same run gave
2.1 % and 1.5 %. The unit is now 8 um by 16 um, for the spread at ss and -20 C (see Mismatch).

The unity-gain bandwidth needs gm1 = 2 pi 1 MHz (5 pF + about 0.2 pF) = 32.7 uS, and 36 uS with a
10 % margin, at the point of highest R. At ss, res wcs and -20 C, Ib is 0.154 uA and ID1 is 1.25 uA
(8.1 Ib, because the tail sits at a larger VDS than MB1 and MB1 is a series stack). gm1 is 42.4 uS
at gm/ID 33.8, so UGB = 42.4 uS / (2 pi 5.2 pF) = 1.30 MHz, and the ac bench reads 1.22 MHz there
(`signoff sim signoff/fc_ota.toml ac --schematic`). Part of the difference is signal current lost
in the output conductance of M3, which sits just inside saturation at -20 C: every lower VSD3 tried
for the output swing lowered this figure. The supply current is 2 ID3 plus the bias. It is largest
at the point of lowest R and 85 C (ff, res bcs), where 2 x 3.06 + 0.28 + 0.28 + 0.16 + 0.28 + 0.08 =
7.21 uA against 7.22 uA from `make points` and the limit of 8 uA.

ID8 = ID3 - ID1 is the difference of two mirrors of opposite type. It is 0.51 uA at tt and 27 C but
moves from 0.34 to 0.75 uA over the 15 points, and ID8/ID1 from 0.240 (ff_rhigh, 85 C) to 0.342
(ss_rlow, -20 C) in the column id8_id1 of `make points`, because the PMOS and NMOS mirrors drift
apart over corners. Mismatch adds to this, which the mc rows of the sign-off
configuration cover (case C1 of the design review findings, and Mismatch below).

## Common-mode window

The buffer benches put INP, INN and OUT at one voltage. The lower edge is set by the output branch of
the mirror (VDS9 + VDSsat10) and by VGS1 + VDSsat11, the upper edge by VDD - VSD3 - VSDsat6, so the
window is the output swing of the next section intersected with the input range. M3 and M4 sit at
gm/ID of 18.8 S/A at tt and 27 C (15.2 at ff and 85 C, 23.2 at ff_rhigh and -20 C, `make points`),
weaker than the 10 to 14 S/A of review finding R2, because the PMOS cascode bias now holds VSD3 just
above VDSsat3 at every point. `make window` (design/window.sh) reads the open-loop gain at 1 Hz
against vcm at the 15 points:

| vcm (V) | 0.25 | 0.30 | 0.35 | 0.40 | 0.45 | 0.50 | 0.55 | 0.60 | 0.65 | 0.70 | 0.75 | 0.80 | 0.85 | 0.90 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| least gain (dB) | 52.5 | 62.6 | 66.5 | 68.1 | 69.3 | 70.4 | 71.4 | 72.3 | 72.9 | 73.3 | 73.1 | 70.6 | 60.2 | 45.8 |

`make window` interpolates the edges in dB between the last level inside and the first outside, and
gives a window with at least 60 dB from 0.287 to 0.851 V about vcm (0.56 V wide, against 0.394 to
0.851 V with the self-biased mirror and 0.40 to 0.73 V before the output stage was reworked). vcm
stays at 0.55 V, where the charge amplifier sits, 0.26 V above the lower edge. The sizer is to put
vcm at the centre (R2).

## Cascode mirror

The mirror is the low-voltage cascode of the document's Fig. 2. M8 and M9 take their gates from the
drain of M7, and M7 and M10 take vbn from a bias branch of their own, which holds the drain of M9 at
VDS8, a little above VDSsat8, instead of at VGS8 as in the self-biased mirror of the first block.
MB5, one unit of MB4, feeds the core current into the diode MB6, whose source sits on RB2 of the
core's rppd. MB6 and M7 share gate and bulk, so in weak inversion

    VDS8 = Ib RB2 + UT ln r,   r = (Ib / (W/L)6) / (ID8 / (W/L)7)

with Ib RB2 = n UT ln K RB2 / RB1 free of the resistor corner and UT ln r free of mobility (review
finding R13). Both terms rise with temperature as VDSsat8 does. MB6 is 1.6 um by 2 um and M7 and M10
32 um by 1 um in four fingers, so that r is 16 at tt and 27 C, and RB2 has 36 segments of 0.5 um by
20 um. M8 and M9 are 4 um by 8 um. `make cascode` sets VDS8 against the formula at six points: UT ln
r lies 8 to 12 mV low, because MB6 is near moderate inversion, and the source shift read from the
gm/ID tables lies within 5 mV where M7 is saturated.

`make mirror` (design/mirror.sh) runs the buffer at vcm at the 15 points for the design, for the
self-biased mirror of the first block (design/mirror/self_biased.tcl) and for each attempt in
design/mirror, and prints VDS - VDSsat of M7 to M10, with VDSsat the model's own (vdss). M8, M9 and
M10 bind. M7 sits on the diode side at low impedance, where a margin below zero shifts the mirror
ratio (an offset) but leaves the output resistance to M9 and M10, so its margin is information.

| form | M8, M9 | M7, M10 | bias of M7 and M10 | least binding margin (mV) | least M7 margin (mV) |
|---|---|---|---|---|---|
| self-biased (first block) | 2.4 um by 8 um | 8 um by 2 um | diodes | 52.0, M8 (ff_rhigh, 85 C) | -18.3 (ff_rhigh, 85 C) |
| attempt 1 | 2.4 um by 8 um | 8 um by 2 um | MB6 0.75 um by 8 um | -37.7, M8 (ss_rlow, 85 C) | -51.5 (ff_rhigh, 85 C) |
| attempt 2 | 0.5 um by 8 um | 16 um by 1 um | MB6 0.2 um by 8 um | -4.9, M8 (ff, -20 C) | -30.3 (ff_rhigh, 85 C) |
| attempt 3 | 0.5 um by 8 um | 16 um by 1 um | MB6 0.45 um by 8 um on 52 rppd segments | -3.8, M8 (ss_rlow, -20 C) | -41.4 (ff_rhigh, 85 C) |
| attempt 4, the design | 4 um by 8 um | 32 um by 1 um | MB6 1.6 um by 2 um on RB2 | 10.6, M8 (ff_rhigh, 85 C) | -115.8 (ff_rhigh, 85 C) |

The first three attempts were judged by the window VDSsat8 < VDS8 < VGS8 - VDSsat7, which counts M7
as binding, and each has a record of its own (Output swing, attempt 1 to 4). At ff and 85 C VGS8 of
a wide M8 falls below VDSsat8, and VDS8 can never exceed VGS8 in this mirror, so M8 is no wider than
4 um. `make test` runs `make mirror` before the sign-off.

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
VSD3 from 133 mV (ff_rhigh, -20 C) to 224 mV (ss_rlow, 85 C) against a VDSsat of the drain-side M3
device from 103 to 152 mV, a margin of 30 to 42 mV at -20 C and 62 to 72 mV at 85 C.

The cascode bias was chosen against two figures that pull apart: the upper edge at 85 C falls as VSD3
grows, and the unity-gain bandwidth at ss and -20 C falls as VSD3 shrinks and M3 leaves saturation.
Variants were run with `signoff sim signoff/fc_ota.toml ac|swing --schematic` on copies of the
sizes file. With M3 at 33 um a strong-inversion MB8 of up to 1 um by 20 um gave no more than 0.83 V;
with M3 at 99 um, 1.5 um by 20 um gave 0.87 V but only 0.81 MHz at ss and -20 C. A series rppd of
8 to 96 segments between VDD and MB8 gave about the same as the moderate-inversion diode alone, and
at 96 segments made every run of the extracted block about ten times slower, so it was left out.

| figure | hand sizing | self-biased mirror (first block) | low-voltage mirror (now) |
|---|---|---|---|
| lower edge, worst of 15 points | 0.379 V (ss_rlow, -20 C) | 0.372 V (ss_rlow, 85 C) | 0.262 V (ss_rlow, 85 C) |
| upper edge, worst of 15 points | 0.739 V (ff, 85 C) | 0.867 V (ss_rlow, 85 C) | 0.866 V (ss_rlow, 85 C) |
| least range | 0.372 V | 0.495 V | 0.604 V (ss_rlow, 85 C) |

All columns are on the schematic (`signoff sim signoff/fc_ota.toml swing --schematic`, the hand
sizing at commit e255413 with the swing bench added, and the self-biased mirror at commit c404d2f). After extraction the hand sizing gave 0.3788 V
and 0.7396 V at the same points (`signoff sim signoff/fc_ota.toml swing` at e255413); the figures of
the hand design after extraction are in the Sign-off figures note as the run of commit 166a002 left it, which the hand design's sign-off figures keep.

At tt and 27 C, tests/swing_hand.test compares the edges with the saturation edges from the
operating point: the lower edge 0.209 V against VDS9 + VDSsat10 = 0.278 V, and the upper edge
0.939 V against VDD - VSD3 - VSDsat6 = 0.920 V. The gain edge lies beyond the saturation edge,
because the gain falls by about 15 dB before the row is missed. The same test holds the mirror study's
M8 and M7 margins to 25 mV of a hand estimate, VDSsat = 2 UT sqrt(IC + 0.25) + 3 UT with IC from the
operating point's gm/ID and n = 1.3 (M8: 27.6 mV against 22.7 mV, M7: -19.8 mV against -14.2 mV).

The lower edge meets its row with 38 mV to spare on the schematic. Its worst point is ss_rlow and
85 C, where VDS9 and VDSsat10 are both largest.

## Lengths

| device | L (um) | reason |
|---|---|---|
| M1, M2 | 8 | flicker area, see the noise terms below |
| M3, M4 | 20 | two 10 um devices in series, flicker of the folding sources |
| M8, M9 | 8 | flicker, below the L8 limit of 8.3 um |
| M5, M6 | 2 | output resistance of the cascodes |
| M7, M10 | 1 | weak inversion at 32 um, for the lower edge of the output range |
| MB6 | 2 | cascode bias diode at 16 times the density of M7 |
| MB8 | 5 | moderate inversion at half a unit current, sets VSD3 |
| M11, MB7 | 8 | matching of the tail mirror and the cascode bias |
| MB1, MB2 | 16 | two 8 um devices in series, spread of the core current (see Mismatch) |

L8 limit (review finding R7). The mirror pole gm8 / (2 pi 2 cgg8) at ss and 85 C must stay above
three times the unity-gain bandwidth there (3 x 1.195 MHz = 3.59 MHz, ac bench on the schematic).
M8 at 3 um by 10 um gave 3.16 MHz in an earlier sizing. M8 and M9 are 4 um by 8 um, wider than the
2.4 um of the self-biased mirror for a lower VDSsat8. At 0.568 uA `make points` gives gm8 =
8.31 uS, cgg8 = 170 fF and a pole of 3.88 MHz. At fixed gm/ID and current the pole scales with
1 / L8 squared, so the limit for this NMOS mirror is 8 um x (3.88 / 3.59)^0.5 = 8.3 um.

No device is longer than 10 um. The writer turns the 20 um of M3, M4, MB3 and MB4 into two 10 um
devices in series with their gates joined.

## Noise at 1 kHz

Hand estimate at tt and 27 C from the single-device runs above. Flicker density scales with 1 / (W L)
at equal bias, so the NMOS device gives 279 nV2/Hz x 640 um2 and the PMOS device 860 nV2/Hz x 640 um2
of flicker power at 1 kHz. Thermal terms are 4 k T gamma / gm with gamma 0.7 for NMOS and 1.3 for
PMOS, and gm from `make points` (gm1 = 47.4 uS, gm3 = 41.7 uS, gm8 = 9.24 uS).

| term | device density (nV2/Hz) | gain to input | input (nV2/Hz) |
|---|---|---|---|
| M1, M2 | 279 + 244 = 523 each | 1 | 1046 |
| M3, M4 | 278 + 516 = 794 each | (gm3/gm1)^2 = 0.773 | 1228 |
| M8, M9 | 5580 + 1255 = 6835 each | (gm8/gm1)^2 = 0.0380 | 520 |
| total | | | 2794, so 52.9 nV/rtHz |

The noise bench reads 51.9 nV/rtHz at tt and 27 C on the schematic. The folding sources are the
largest term. Widening them from 33 um to 99 um cut their flicker density to a third, and their
thermal term, which grows with gm3, is now the larger part.

## Start-up

The start-up branch wakes the beta multiplier from the state with no current. While its node ns is
high, MS1 pulls vbo down, so MB3 and MB4 conduct and the loop takes over. MS3, a PMOS of 0.3 um by
100 um (ten 10 um devices in series) with its gate on vbi, pulls ns up. Once the core runs, MS2
(4 um by 1 um, gate on vbi) holds ns near ground and MS1 is off. MSC couples a VDD ramp onto ns.
MS3 sees the full VDD as VSG while vbi is at ground, so it pulls harder while the core is off than
once it runs, when it draws the 0.049 to 0.092 uA of `make points` (istart_ua) through MS2.

The earlier branch held ns up only through the off-state leakage of a 4 um by 0.13 um PMOS with its
gate at VDD. A core held off through the operating point and then released took 300 us (the bench's
lower bound) at ss and ss_rlow, -20 C, and more than 100 us at 7 of the 15 points (the release bench
on the schematic of commit da0b26a, `signoff sim signoff/fc_ota.toml startup_release --schematic`
with the bench added). Three forms were run on copies of the sizes file with the release bench and
the operating point on the schematic, before the present one.

| form | outcome |
|---|---|
| MS3 0.15 um by 30 um on vbi, MS2 1 um by 2 um | MS2 cannot hold ns down, ns stays at 0.2 to 0.3 V, MS1 keeps injecting and the supply current reaches 8.7 uA |
| MS2 4 um by 1 um, MS3 0.15 um by 30 um and then by 50 um | ns below 35 mV and release within 6 us, but a 0.15 um finger is below the 0.3 um that the layout draws |
| MS3 0.3 um by 100 um, MS1 1 um by 0.5 um | release within 6 us, but MS1 leaks 11 nA into vbo at ff and 85 C, which raises the supply current there by 0.35 uA |

MS1 is now 0.3 um by 4 um, which cuts that leakage to about 2.7 nA. The project rows start_up_ramp_1ms,
start_up_dip and start_up_release hold the start-up row's limit of 100 us at the 15 points. The
benches are benches/templates/startup_slow.sp (a 1 ms ramp, then a dip to 0.3 V for 20 us) and
startup_release.sp (.ic holds vbi and ns at 0 and vbo and vbc at VDD through the operating point).
Both integrate with gear and reltol 1e-4, because the default run stalled on the start-up edge at
some corners, and both fail a run that stops early.

| row | worst on the schematic | point |
|---|---|---|
| start_up, 10 us ramp | 12.7 us | ff_rhigh, 85 C |
| start_up_ramp_1ms | 0 us | every point |
| start_up_dip | 17.5 us | ss, 85 C |
| start_up_release | 6.14 us | ff_rhigh, 85 C |

The figures come from `signoff sim signoff/fc_ota.toml BENCH --schematic`, and after extraction from
the Sign-off figures note as the run of commit 166a002 left it, which the hand design's sign-off figures keep.

## Operating point

`make loopbreak` (design/loopbreak.sh) cuts the beta multiplier's loop at the gates of MB3, drives
them from a source VF swept from 0 to VDD in 1 mV steps, and reads the returned voltage at vbo, set by
the diode MB4, with the amplifier as a buffer at vcm. It runs at the five corners at -20 and 85 C and
at tt and 27 C, with and without MS1, MS2, MS3 and MSC, and fails on any count of crossings of the
returned with the forced voltage other than one. Every one of the 22 sweeps crosses once. At tt and
27 C the crossing lies at 0.7722 V and 5.218 uA of supply, against 0.7722 V at vbo and 5.214 uA in
the operating point of the uncut buffer (limits 5 mV and 2 %).

Without the start-up devices no second crossing appears near VDD, so in the DC model the state with
no current is not a solution of the cut loop. The transient still needs the start-up: the planted
fault startup_removed fails the start_up row. With the start-up devices the crossing draws 0.24 uA
more supply at ff and 85 C (7.227 against 6.977 uA), the pull-up of MS3 and the leakage of MS1.

## Step response

The step bench steps the buffer by 0.2 V up and back and gives the 10-90 % rate and the 1 % settling
time of each edge. The locked rows take the slower rate and the longer settling time, and the project
rows slew_rise, slew_fall, settle_rise and settle_fall give both edges at the 15 points. On the
schematic (`signoff sim signoff/fc_ota.toml step --schematic`) the rising edge is the slower at every
point, from 0.112 V/us and 2.16 us at ff_rhigh and -20 C to 0.231 V/us at ss_rlow and 85 C, and the
falling edge runs from 0.156 to 0.290 V/us.

Neither edge reaches ID3 / CL (0.33 to 0.61 V/us), because the folding sources carry less than the
tail (ID3/ID11 is 0.62 to 0.67, `make points`). On the rising edge M5 turns off, f1 collapses and M1 can take only
what M3 supplies, so the surplus ID11 - ID3 flows in M2 and is taken from M6. On the falling edge M6
turns off and the surplus stays in M1 and is taken from M5, which the mirror passes to M10. On both
edges the current into OUT is about ID3 + ID4 - ID11, and the load is CL plus about 1 pF of M2's gate,
because INN is tied to OUT. At tt and 27 C on the schematic of commit da0b26a the rising edge gave 1.05 uA / 6.0 pF = 0.175 V/us against
0.172 V/us, and the falling edge 1.30 uA / 6.0 pF = 0.216 V/us against 0.222 V/us. The surplus has
grown since, with ID3/ID11 from about 0.70 to 0.65 at tt and 27 C, and the rates fell with it. The rising edge is
the slower one because the tail node follows INP up and the output conductance of M11 adds about
0.25 uA to the surplus. The branch currents were read from the drain currents of M1 to M11, averaged
over each edge's 10-90 % window, in a probe of the step bench on the schematic of commit da0b26a at
seven points. A stand-in in tests/benches.test that slews fully reads I / CL on both edges.

## Mismatch

Besides the rows at tt, the sign-off configuration repeats every binding row over 40 fixed-seed
samples at the point where that row is worst: the gain at ss_rlow and 85 C, the phase margin at ff
and -20 C, the supply current at ff and 85 C, and the noise at ss and 85 C. The bandwidth row is
least at ss and 85 C after extraction, within 2 % of ss and -20 C, where its mismatch spread is the
largest (see below), so its mismatch row runs at ss and -20 C. The figures after extraction are in
the Sign-off figures note as the run of commit 166a002 left it, which the hand design's sign-off figures keep.

The bandwidth at ss and -20 C had the least margin. `make share` (design/share.sh) runs the ac bench
there over 100 fixed seeds with mismatch on in one group of devices at a time (the kit's mm_ok
switched off on every other instance), and gives each group's sigma and its share of the summed
variance.

| group | sigma of UGB, 4 um by 8 um units (commit 8802bdb) | share | sigma of UGB, 8 um by 16 um units | share |
|---|---|---|---|---|
| MB1, MB2 | 2.81 % | 84.2 % | 1.57 % | 64.9 % |
| MB3, MB4 | 0.61 % | 4.0 % | 0.62 % | 10.1 % |
| RB1 | 0.13 % | 0.2 % | 0.15 % | 0.6 % |
| M11 | 0.34 % | 1.2 % | 0.30 % | 2.4 % |
| M3, M4 | 0.01 % | 0.0 % | 0.01 % | 0.0 % |
| M1, M2 | 0.01 % | 0.0 % | 0.01 % | 0.0 % |
| the other devices | 0.98 % | 10.3 % | 0.91 % | 22.0 % |
| all at once | 3.17 % | | 1.89 % | |

The core pair sets the spread twice. A threshold step d1 of MB1 moves the core current by
d1 / (n UT ln K) and moves the tail by gm/ID of M11 times d1 more, because M11 mirrors MB1's gate
voltage. A step d2 of MB2 moves the core current by -d2 / (n UT ln K). Both terms are largest where
n UT ln K is smallest and gm/ID largest, at -20 C. `make share` prints the hand figure from sigma VT
of the kit (3.9 mV um over the root of the gate area) and gm/ID of MB2 and M11 at that point: 1.93 %
against 1.57 % simulated (ratio 0.81). `design/core_sigma.sh` evaluates the same term at the 15
points, from 1.26 % (ss_rlow, 85 C) to 1.94 % (ff_rhigh, -20 C). The same formula gives 3.8 % for the
earlier units at ss and -20 C, with gm/ID of 34.9 S/A for MB2 and 28.5 S/A for M11 from an operating
point of that core.

The units of MB1 and MB2 went from 4 um by 8 um to 8 um by 16 um at the same W/L, four times the
area, as two 8 um devices in series with 4 um fingers like M11. A series stack carries less than one
device of its W/L here, so the core current fell by about 9 %, and RB1 went from 52 to 47 segments to
bring it back (0.154 uA at ss and -20 C against 0.150 uA). M11 at 8 um now mirrors a 16 um diode, and
ID1/Ib rose by about 5 % (8.1 against 7.7 at ss and -20 C). The supply current at ff and 85 C rose
from 6.81 to 6.95 uA, and the area did not change. MB7 stays at 2 um by 8 um, because a stacked MB7
carried more current and lowered the upper output edge.

Draws of 300 samples with the seed 2027 on the extracted block (`signoff sim signoff/fc_ota.toml ac
--samples 300 --seed 2027 --corner ss --at temp=-20`, and `op` at ff and 85 C):

| figure | 4 um by 8 um units (commit 8802bdb) | 8 um by 16 um units |
|---|---|---|
| mean UGB at ss, -20 C | 1.104 MHz | 1.166 MHz |
| sigma of UGB | 33.7 kHz (3.05 %) | 21.6 kHz (1.85 %) |
| margin to 1 MHz | 3.1 sigma | 7.7 sigma |
| least of 300 | 1.0038 MHz | 1.1047 MHz |
| supply current at ff, 85 C, mean + 4 sigma | | 7.12 uA |

The first 300-sample draw of the new units had one sample whose operating point fell back to a
transient op, which the LC servo of the ac bench turned into a wrong state (47 dB, 2.28 MHz). The
servo benches now start OUT at vcm with a .nodeset and void a run whose OUT lies more than 50 mV from
vcm at the operating point. The table holds the draw with those benches.

Rule for the sizer. The margin on gm1 at the point of highest R must include the mismatch of the
core: 4 sigma of sqrt((sigma1 (1 / (n UT ln K) + gm/ID11))^2 + (sigma2 / (n UT ln K))^2), with
sigma1 and sigma2 the threshold spreads of MB1 and MB2, evaluated at every one of the 15 points and
taken where it is largest, which is -20 C. It is bought with the area of the core or with K, because
the current that would buy it moves the supply current at the point of lowest R as well.

`make mc` (design/mc.sh) runs the offset bench over 500 fixed-seed samples at tt on the extracted
block and gives the spread and the yield of every row it measures.

| row | samples | mean | sigma | mean - 3 sigma | mean + 3 sigma | yield |
|---|---|---|---|---|---|---|
| mc_offset (each sample within 6 mV either way) | 500 | -0.128 mV | 0.303 mV | -1.036 mV | 0.781 mV | 100 % |

`design/mc.sh 300 ac` and the like run other benches the same way, at every point of their mc rows.

## Crossings

The specification's corners pair the resistor extremes with ss and ff. `make crossings`
(design/crossings.sh) runs the op, ac, stb and noise benches on the schematic at sf and fs against
both resistor extremes at -20 and 85 C, and prints the worst of each figure:

| figure | worst at the eight crossings | point |
|---|---|---|
| open-loop gain | 71.98 dB | sf, res bcs, 85 C |
| unity-gain bandwidth | 1.188 MHz | sf, res wcs, 85 C |
| phase margin | 71.1 deg | fs, res bcs, 85 C |
| input noise at 1 kHz | 59.58 nV/rtHz | sf, res wcs, 85 C |
| supply current | 7.212 uA | fs, res bcs, 85 C |

All five meet their rows. The start-up, swing and stretch benches are not run at the crossings.

## Solver and time steps

Since commit 166a002 the sign-off runs on KLU, except the noise, charge-amplifier and swing benches
(ARLEN README, Simulators and run time).

| bench | solver | first Newton pass | change |
|---|---|---|---|
| op, offset, stb | KLU | run | |
| ac, cmrr, psrr | KLU | run | nodeset on OUT removed; spice3 gmin stepping (`gminsteps=3`) |
| step, startup, startup_slow, startup_release | KLU | run | maximum steps kept (5 ns, 0.1, 0.2 and 0.1 us) |
| noise | Sparse, set in the control block | skipped | nodeset kept, 10 Hz and 1 kHz in one noise run |
| chargeamp | Sparse, set in the control block | skipped | |
| swing | Sparse, set in the control block | skipped | 60 dB edges bisected on the 20 mV grid |

The table below sets every point and sample of two whole runs of `signoff run signoff/fc_ota.toml` side by side: one of
commit 18737da with the settings before (Sparse, the nodesets, both noise frequencies in runs of
their own, all 51 swing levels) and one of commit 166a002. Both were run on 2026-12-26, each row
gives its greatest change against the change that lib/arlen/runs.tcl allows it, and the table is
the output of `tclsh lib/arlen/runs.tcl BEFORE/spec/values.csv AFTER/spec/values.csv` on the two
run folders.

| row | points | greatest change | at | before | after | allowed | verdict |
|---|---|---|---|---|---|---|---|
| dc_gain | 15 | 0.00279 dB | tt temp=85 (layout) | 72.61108 | 72.61387 | 0.01 dB | held |
| unity_gain_bw | 15 | 0.0467 % | tt temp=85 (layout) | 1277245.0 | 1276648.0 | 0.1 % | held |
| phase_margin | 15 | 1e-05 deg | ss temp=85 (layout) | 70.56665 | 70.56666 | 0.05 deg | held |
| noise_1k | 15 | 0.0022 % | tt temp=85 (layout) | 57.918 | 57.9193 | 0.1 % | held |
| supply_current | 15 | 0.0002 % | ss temp=27 (layout) | 4.65508 | 4.65509 | 0.1 % | held |
| area | 1 | 0 um2 | the bounding box of fc_ota (layout) | 16681.284 | 16681.284 | 0 um2 | held |
| start_up | 15 | 1e-05 us | ss temp=-20 (layout) | 1.53613 | 1.53614 | 1 us | held |
| noise_10 | 15 | 0.0123 % | tt temp=85 (layout) | 431.337 | 431.284 | 0.1 % | held |
| offset_3sigma | 2 | 5.743e-08 mV | tt, 3sigma of 40 samples (layout) | 0.6322947324498733 | 0.6322946750177598 | 2 mV | held |
| cmrr_1k | 15 | 0.0143 dB | ff_rhigh temp=27 (layout) | 91.1526 | 91.1669 | 0.1 dB | held |
| psrr_1k | 15 | 0.073 dB | ff_rhigh temp=27 (layout) | 105.971 | 106.044 | 0.1 dB | held |
| psrr_vss_1k | 15 | 0.008 dB | ff temp=-20 (layout) | 83.9111 | 83.9031 | 0.1 dB | held |
| chargeamp_noise_1k | 15 | 0.0000 % | tt temp=-20 (layout) | 659.063 | 659.063 | 0.1 % | held |
| slew_rate | 5 | 0.0000 % | tt (layout) | 0.161421 | 0.161421 | 1 % | held |
| settling_1pct | 5 | 0.0000 % | tt (layout) | 1.64379 | 1.64379 | 1 % | held |
| output_low | 15 | 0 V | tt temp=-20 (layout) | 0.1745 | 0.1745 | 0.002 V | held |
| output_high | 15 | 0 V | tt temp=-20 (layout) | 0.9852 | 0.9852 | 0.002 V | held |
| output_range | 15 | 0 V | tt temp=-20 (layout) | 0.8107 | 0.8107 | 0.002 V | held |
| mc_dc_gain | 40 | 0.00032 dB | tt sample 24 (layout) | 74.61971 | 74.62003 | 0.01 dB | held |
| mc_unity_gain_bw | 40 | 0.0071 % | tt sample 17 (layout) | 1291502.0 | 1291410.0 | 0.1 % | held |
| mc_phase_margin | 40 | 1e-05 deg | tt sample 3 (layout) | 69.75804 | 69.75805 | 0.05 deg | held |
| mc_noise_1k | 40 | 0.0002 % | tt sample 7 (layout) | 52.9119 | 52.9118 | 0.1 % | held |
| mc_supply_current | 40 | 0.0002 % | tt sample 22 (layout) | 5.11249 | 5.11248 | 0.1 % | held |
| mc_dc_gain_worst | 40 | 0.0007 dB | ss_rlow temp=85 sample 14 (layout) | 71.15565 | 71.15635 | 0.01 dB | held |
| mc_unity_gain_bw_worst | 40 | 0.0107 % | ss temp=-20 sample 37 (layout) | 1175285.0 | 1175411.0 | 0.1 % | held |
| mc_phase_margin_worst | 40 | 1e-05 deg | ff temp=-20 sample 17 (layout) | 67.85503 | 67.85502 | 0.05 deg | held |
| mc_noise_1k_worst | 40 | 0.0005 % | ss temp=85 sample 38 (layout) | 61.196 | 61.1957 | 0.1 % | held |
| mc_supply_current_worst | 40 | 0.0003 % | ff temp=85 sample 9 (layout) | 7.21936 | 7.21934 | 0.1 % | held |
| mc_offset | 40 | 1e-06 mV | tt sample 12 (layout) | -0.130394 | -0.130395 | 2 mV | held |
| slew_rise | 15 | 0.0522 % | tt temp=-20 (layout) | 0.141637 | 0.141563 | 1 % | held |
| slew_fall | 15 | 0.0836 % | tt temp=-20 (layout) | 0.212868 | 0.21269 | 1 % | held |
| settle_rise | 15 | 0.0457 % | tt temp=-20 (layout) | 1.85894 | 1.85979 | 1 % | held |
| settle_fall | 15 | 0.0617 % | tt temp=-20 (layout) | 1.31291 | 1.31372 | 1 % | held |
| start_up_ramp_1ms | 15 | 0 us | tt temp=-20 (layout) | 0.0 | 0.0 | 1 us | held |
| start_up_dip | 15 | 0 us | tt temp=-20 (layout) | 10.18 | 10.18 | 1 us | held |
| start_up_release | 15 | 0.00075 us | tt temp=-20 (layout) | 4.49839 | 4.49914 | 1 us | held |

Both runs ended in SIGNOFF PASS with spec 23 of 23 and faults 5 of 5. The swing edges are equal at
every point, since the gain fell monotonically away from vcm on each side in all 15 curves of the
full grid in the run of 18737da, and the bisection took 12 or 13 levels. The operating point moved in the sixth
digit (the supply current by 0.0002 % at most). CMRR and PSRR, each a ratio to a small common-mode or
supply gain, moved most, up to 0.073 dB in PSRR at ff_rhigh and 27 C.

Two step changes were tried and not taken. A whole sign-off run on 2026-12-26 with the settings
of 166a002 but a 10 ns maximum step in the step bench moved the 1 % settling of the falling edge by
1.57 % at ff and 85 C (0.90095 to 0.8868 us) and by 1.20 % at ff_rhigh and 85 C, more than the 1 %
allowed, so the bench keeps 5 ns. Single runs of the start-up deck on the extracted netlist of the
run of 18737da, with a 0.5 us maximum step, read the start-up time within 0.05 us of the 0.1 us
step at tt and 27 C and at ff_rhigh and 85 C, but the stand-in of benches-startup-6, ringing with a
4 us period, read its exit 1.7 us early, so the start-up benches keep 0.1 us and 0.2 us.

### Gmin stepping of the servo benches

The operating point of the ac, cmrr and psrr benches at ff_rhigh and 27 C failed its first
Newton pass, then the dynamic and the true gmin stepping, and ended by source stepping: about
30 s an operating point, and the ac command runs its own, so 52 s for ac, 91 s for cmrr and 122 s
for psrr in the CI run of 9eef498, a tenth of the sign-off's simulation time. With `gminsteps=3`
ngspice takes spice3 gmin stepping, which fails at once there, and then source stepping. A
setting tried before, `gminsteps=0` (source stepping alone), left one ac deck of ss and -20 C
running for over 10 minutes.

The table sets every point and sample of two whole runs of `signoff run signoff/fc_ota.toml` side
by side: the CI run of 9eef498 (before) and a run on 2026-12-26 of 9eef498 with `.option gminsteps=3` added to
the three bench templates (after), the output of `tclsh lib/arlen/runs.tcl BEFORE/spec/values.csv
AFTER/spec/values.csv`.

| row | points | greatest change | at | before | after | allowed | verdict |
|---|---|---|---|---|---|---|---|
| dc_gain | 15 | 0.00531 dB | ff_rhigh temp=85 (layout) | 72.99422 | 72.99953 | 0.01 dB | held |
| unity_gain_bw | 15 | 0.1508 % | ss_rlow temp=27 (layout) | 1405782.0 | 1407902.0 | 0.1 % | moved |
| phase_margin | 15 | 0 deg | tt temp=-20 (layout) | 70.35547 | 70.35547 | 0.05 deg | held |
| noise_1k | 15 | 0.0000 % | tt temp=-20 (layout) | 51.7571 | 51.7571 | 0.1 % | held |
| supply_current | 15 | 0.0000 % | tt temp=-20 (layout) | 4.65053 | 4.65053 | 0.1 % | held |
| area | 1 | 0 um2 | the bounding box of fc_ota (layout) | 18938.945 | 18938.945 | 0 um2 | held |
| start_up | 15 | 0 us | tt temp=-20 (layout) | 0.0 | 0.0 | 1 us | held |
| noise_10 | 15 | 0.0000 % | tt temp=-20 (layout) | 398.656 | 398.656 | 0.1 % | held |
| offset_3sigma | 2 | 0 mV | tt, 3sigma of 40 samples (layout) | -1.1818124175985767 | -1.1818124175985767 | 2 mV | held |
| cmrr_1k | 15 | 0.0555 dB | tt temp=85 (layout) | 93.8154 | 93.8709 | 0.1 dB | held |
| psrr_1k | 15 | 0.433 dB | ss temp=27 (layout) | 102.941 | 102.508 | 0.1 dB | moved |
| psrr_vss_1k | 15 | 0.0244 dB | ff_rhigh temp=-20 (layout) | 86.0656 | 86.0412 | 0.1 dB | held |
| chargeamp_noise_1k | 15 | 0.0000 % | tt temp=-20 (layout) | 674.553 | 674.553 | 0.1 % | held |
| slew_rate | 5 | 0.0000 % | tt (layout) | 0.197474 | 0.197474 | 1 % | held |
| settling_1pct | 5 | 0.0000 % | tt (layout) | 1.3842 | 1.3842 | 1 % | held |
| output_low | 15 | 0 V | tt temp=-20 (layout) | 0.1862 | 0.1862 | 0.002 V | held |
| output_high | 15 | 0 V | tt temp=-20 (layout) | 0.9824 | 0.9824 | 0.002 V | held |
| output_range | 15 | 0 V | tt temp=-20 (layout) | 0.7962 | 0.7962 | 0.002 V | held |
| mc_dc_gain | 40 | 0.00349 dB | tt sample 22 (layout) | 74.00484 | 74.00135 | 0.01 dB | held |
| mc_unity_gain_bw | 40 | 0.1493 % | tt sample 33 (layout) | 1263538.0 | 1265425.0 | 0.1 % | moved |
| mc_phase_margin | 40 | 0 deg | tt sample 1 (layout) | 70.69883 | 70.69883 | 0.05 deg | held |
| mc_noise_1k | 40 | 0.0000 % | tt sample 1 (layout) | 58.2523 | 58.2523 | 0.1 % | held |
| mc_supply_current | 40 | 0.0000 % | tt sample 1 (layout) | 5.45899 | 5.45899 | 0.1 % | held |
| mc_dc_gain_worst | 40 | 0.00351 dB | ss_rlow temp=85 sample 32 (layout) | 70.69165 | 70.68814 | 0.01 dB | held |
| mc_unity_gain_bw_worst | 40 | 0.2932 % | ss temp=-20 sample 14 (layout) | 1207993.0 | 1204451.0 | 0.1 % | moved |
| mc_phase_margin_worst | 40 | 0 deg | ff temp=-20 sample 1 (layout) | 68.94531 | 68.94531 | 0.05 deg | held |
| mc_noise_1k_worst | 40 | 0.0000 % | ss temp=85 sample 1 (layout) | 68.4047 | 68.4047 | 0.1 % | held |
| mc_supply_current_worst | 40 | 0.0000 % | ff temp=85 sample 1 (layout) | 7.51049 | 7.51049 | 0.1 % | held |
| mc_offset | 40 | 0 mV | tt sample 1 (layout) | -0.452078 | -0.452078 | 2 mV | held |
| slew_rise | 15 | 0.0000 % | tt temp=-20 (layout) | 0.172158 | 0.172158 | 1 % | held |
| slew_fall | 15 | 0.0000 % | tt temp=-20 (layout) | 0.25243 | 0.25243 | 1 % | held |
| settle_rise | 15 | 0.0000 % | tt temp=-20 (layout) | 1.56055 | 1.56055 | 1 % | held |
| settle_fall | 15 | 0.0000 % | tt temp=-20 (layout) | 1.11567 | 1.11567 | 1 % | held |
| start_up_ramp_1ms | 15 | 0 us | tt temp=-20 (layout) | 0.0 | 0.0 | 1 us | held |
| start_up_dip | 15 | 0 us | tt temp=-20 (layout) | 5.65454 | 5.65454 | 1 us | held |
| start_up_release | 15 | 0 us | tt temp=-20 (layout) | 3.71181 | 3.71181 | 1 us | held |

Both runs ended in SIGNOFF PASS with spec 23 of 23 and faults 5 of 5. Only the servo benches
changed, and every row of the other benches is equal. Three rows moved by more than runs.tcl
allows. Each operating point, old and new, is converged only to ngspice's default reltol of
1e-3, and these figures follow the operating point closely. The deck of each row's greatest
change, and the deck of the mismatch row's worst figure, run again with `reltol=1e-5` under both
settings, gave one figure for both, and that figure lies at the new run's:

| row | point | deck | before | after | both at reltol 1e-5 |
|---|---|---|---|---|---|
| unity_gain_bw | ss_rlow temp=27 | greatest change | 1405782.0 Hz | 1407902.0 Hz | 1407899 Hz |
| mc_unity_gain_bw_worst | ss temp=-20 sample 14 | greatest change | 1207993.0 Hz | 1204451.0 Hz | 1204450 Hz |
| mc_unity_gain_bw_worst | ss temp=-20 sample 30 | worst figure of the row | 1132225.0 Hz | 1129779.0 Hz | 1129779 Hz |
| psrr_1k | ss temp=27 | greatest change | 102.941 dB | 102.508 dB | 102.55 dB |

The three servo benches took 374 core-seconds in the new run against 902 in the CI run of
9eef498, read from the run folders' file times (the new run had 8 workers on 6 cores).

## Figures

The hand design's figures after RC extraction are in the Sign-off figures note as the run of commit 166a002 left it, which the hand design's sign-off figures keep; `make figures` copies that note from
the spec table that `signoff run signoff/fc_ota.toml` leaves, and it now holds the sizer's design. Before extraction
(`signoff sim signoff/fc_ota.toml BENCH --schematic`) the worst points are 71.4 dB (ss_rlow, 85 C),
1.195 MHz (ss, 85 C), 70.1 deg (ff, 85 C), 61.0 nV/rtHz (ss, 85 C), 7.22 uA (ff, 85 C), 0.262 V and
0.866 V for the output edges (both ss_rlow, 85 C), and 12.9 us of start-up after the 10 us ramp
(ff_rhigh, 85 C).

The kit's antenna deck and the density and fill rules are not run on fc_ota (ARLEN README, Checks
that are not run).

The unity-gain bandwidth and the upper output edge have the least margin among the rows, and they
trade against each other through VSD3. The lower output edge meets its row with the low-voltage
mirror (see Output swing).

The stretch row of the charge amplifier misses its bound after extraction (Sign-off figures note). Its
noise gain is not 11 but 1 + (10 pF + Cin) / 1 pF. On the schematic of the hand sizing at tt and
27 C the output noise was 13.9 times the input noise, which puts Cin at about 2.9 pF, and an ngspice
breakdown of the noise contributions in the chargeamp deck put the largest terms on the gate current
of M2. A smaller input pair trades this against the flicker noise of the pair, and the row stays in
signoff/pending until the sizer makes that trade.
