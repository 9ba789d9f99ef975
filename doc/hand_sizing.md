# fc_ota hand sizing

The first fc_ota is sized from hand calculations and single-device runs, so that every writer and
the sign-off flow work from design/fc_ota.sizes.tcl before the characterisation, the equation core
and the sizer exist. It is
variant N of the high-swing folded cascode: an NMOS input pair, PMOS folding sources with PMOS
cascodes, and an NMOS cascode mirror, biased from an rppd beta multiplier inside the block. The sizes
below are those of the sizes file. Pre-layout figures come from
`signoff sim signoff/fc_ota.toml BENCH --schematic` over the 15 points of the specification.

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
inversion: n = 1 / (UT gm/ID) = 1.40, gamma = 0.70, which gives 16.5 nV/rtHz against 15.8 simulated.

## Currents and transconductance

The beta multiplier has a unit NMOS MB1 of 4 um by 8 um, MB2 of K = 4 units and 14 series rppd
segments of 0.5 um by 40 um (291 kohm at 260 ohm/sq). Its current is n UT ln K / R, and the input pair's gm is
ID1 / (n UT), so gm1 follows 1 / R and hardly moves with temperature. Every current is a ratio of
the core current Ib.

| branch | devices | ratio | tt, 27 C (uA) | worst point (uA) |
|---|---|---|---|---|
| core, unit side | MB1, MB3 | 1 | 0.185 | 0.269 (ff, 85 C) |
| core, K side | MB2, MB4, RB1 | 1 | 0.185 | 0.268 (ff, 85 C) |
| cascode bias | MB7, MB8 | 0.5 NMOS unit | 0.088 | 0.139 (ff, 85 C) |
| start-up | MS1, MS2, MS3, MSC | off when running | 0.001 | 0.017 (ff_rhigh, 85 C) |
| tail | M11 | 15 | 3.03 | 4.56 (ff, 85 C) |
| folding sources | M3, M4 | 11 PMOS units each | 2.02 | 2.94 (ff, 85 C) |

The unit devices of the core are large because a threshold difference between MB1 and MB2 adds
directly to n UT ln K, which is only 52 mV. With units of 1 um by 2 um, 40 mismatch samples at tt
(`signoff sim signoff/fc_ota.toml ac --schematic --corner tt --samples 40`) gave a sigma of 7.4 % in
the unity-gain bandwidth and 5.4 % in the supply current. With 4 um by 8 um they give 2.1 % and 1.5 %.

The unity-gain bandwidth needs gm1 = 2 pi 1 MHz (5 pF + about 0.2 pF) = 32.7 uS, and 36 uS with a
10 % margin, at the point of highest R. There (ss, res wcs, -20 C) Ib is 0.139 uA, ID1 is 1.08 uA (7.8 Ib, the tail
sits at a larger VDS than MB1) and gm1 = 37.1 uS at gm/ID 34.4, so UGB = 37.1 uS / (2 pi 5.2 pF) =
1.13 MHz, and the ac bench reads 1.09 MHz. The supply current is 2 ID3 plus the bias, and it is
largest at the point of lowest R and 85 C (ff, res bcs): 2 x 2.94 + 0.27 + 0.27 + 0.14 + 0.02 =
6.58 uA, against 6.58 uA from the op bench and the limit of 8 uA.

ID8 = ID3 - ID1 is the difference of two mirrors of opposite type. It is 0.51 uA at tt 27 C but
moves from 0.37 to 0.71 uA over the 15 points, and ID8/ID1 from 0.27 to 0.41, because the PMOS and
NMOS mirrors drift apart over corners. Mismatch adds to this; see the review table (case 1 of the
second review).

## Common-mode window

The buffer benches put INP, INN and OUT at one voltage. The lower edge is set by the output branch of
the mirror (VGS8 + VDSsat10) and by VGS1 + VDSsat11, the upper edge by VDD - VSD3 - VSDsat6. M3 and M4
sit at gm/ID of 13.7 S/A at tt and 27 C (10.8 at ff and 85 C, 17.0 at ff_rhigh and -20 C), so that
their VDSsat stays near 0.15 V. At -20 C they leave the range of 10 to 14 S/A that review finding R2
asks for, which widens the window at the cost of some gm3. `make window`
(design/window.sh) reads the open-loop gain at 1 Hz against vcm at the 15 points:

| vcm (V) | 0.35 | 0.40 | 0.45 | 0.50 | 0.55 | 0.60 | 0.65 | 0.70 | 0.75 |
|---|---|---|---|---|---|---|---|---|---|
| least gain (dB) | 49.7 | 61.5 | 69.6 | 71.6 | 71.7 | 71.5 | 70.8 | 67.5 | 56.0 |

The window with at least 60 dB runs from 0.39 to 0.73 V between the interpolated edges (0.34 V), and
vcm is 0.55 V, near its centre.

The mirror is the self-biased cascode (M7 and M8 diode-connected) rather than the form with a
separate cascode bias. With sg13_lv_nmos the separate bias leaves M7 and M8 a window of
VGS8 - VDSsat8 - VDSsat7, which closed to about 10 mV at ff and 85 C in a first attempt. The
self-biased mirror costs output swing at the bottom (OUT above VGS8 + VDSsat10, about 0.40 V) that the
window can spare. The PMOS cascode gate comes from MB8, a diode of 0.35 um by 20 um, so that
VSD3 = VSG(MB8) - VSG5.

## Lengths

| device | L (um) | reason |
|---|---|---|
| M1, M2 | 8 | flicker area; the noise terms below |
| M3, M4 | 20 | two 10 um devices in series, flicker of the folding sources |
| M8, M9 | 8 | flicker, below the L8 limit of 9.8 um |
| M5, M6, M7, M10 | 2 | output resistance of the cascodes |
| M11, MB1, MB2, MB7 | 8 | matching of the core and the tail mirror |

L8 limit (review finding R7). The mirror pole gm8 / (2 pi 2 cgg8) at ss and 85 C must stay above
3 UGB = 3.25 MHz. M8 at 3 um by 10 um gave 3.16 MHz, just below, so M8 and M9 are 2.4 um by 8 um at
the same W/L. At 0.54 uA this gives gm8 = 6.84 uS, cgg8 = 113 fF and a pole of 4.83 MHz. At fixed
gm/ID and current the pole scales with 1 / L8 squared, so the limit for this NMOS mirror is
8 um x (4.83 / 3.25)^0.5 = 9.8 um.

No device is longer than 10 um. The writer turns the 20 um of M3, M4, MB3, MB4 and MB8 into two
10 um devices in series with their gates joined.

## Noise at 1 kHz

Hand estimate at tt and 27 C from the single-device runs above. Flicker density scales with 1 / (W L)
at equal bias, so the NMOS device gives 279 nV2/Hz x 640 um2 and the PMOS device 860 nV2/Hz x 640 um2
of flicker power at 1 kHz. Thermal terms are 4 k T gamma / gm with gamma 0.7 for NMOS and 1.3 for
PMOS, and gm at tt and 27 C (gm1 = 42.7 uS, gm3 = 27.7 uS, gm8 = 7.87 uS).

| term | device density (nV2/Hz) | gain to input | input (nV2/Hz) |
|---|---|---|---|
| M1, M2 | 529 each | 1 | 1058 |
| M3, M4 | 834 + 778 = 1612 each | (gm3/gm1)^2 = 0.421 | 1356 |
| M8, M9 | 9300 + 1473 = 10773 each | (gm8/gm1)^2 = 0.034 | 733 |
| total | | | 3147, so 56.1 nV/rtHz |

The noise bench reads 56.5 nV/rtHz at tt and 27 C and 66.1 nV/rtHz at ss and 85 C, against the limit
of 80 nV/rtHz. The folding sources are the largest term after the input pair, which is why they are
20 um long.

## Pre-layout figures

`signoff sim signoff/fc_ota.toml BENCH --schematic`, worst of the 15 points:

| row | worst | point | limit |
|---|---|---|---|
| dc_gain | 71.7 dB | ss_rlow, 85 C | 60 dB min |
| unity_gain_bw | 1.083 MHz | ss, 85 C | 1 MHz min |
| phase_margin | 73.7 deg | ff, 85 C | 60 deg min |
| noise_1k | 66.1 nV/rtHz | ss, 85 C | 80 nV/rtHz max |
| supply_current | 6.58 uA | ff, 85 C | 8 uA max |
| start_up | 0 us | all 15 points | 100 us max |

The unity-gain bandwidth has the least margin (8 %). The figures after extraction are in the sign-off
report of `signoff run signoff/fc_ota.toml`.
