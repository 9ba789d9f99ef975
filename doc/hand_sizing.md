# fc_ota hand sizing

The first fc_ota is sized from hand calculations and single-device runs, so that every writer and
the sign-off flow work from design/fc_ota.sizes.tcl before the characterisation, the equation core
and the sizer exist. It is variant N of the high-swing folded cascode: an NMOS input pair, PMOS
folding sources with PMOS cascodes, and an NMOS cascode mirror, biased from an rppd beta multiplier
inside the block.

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
| core, unit side | MB1, MB3 | 1 | 0.197 | 0.284 (ff, 85 C) |
| core, K side | MB2, MB4, RB1 | 1 | 0.196 | 0.283 (ff, 85 C) |
| cascode bias | MB7, MB8 | 0.5 NMOS unit | 0.093 | 0.146 (ff, 85 C) |
| start-up | MS1, MS2, MS3, MSC | off when running | 0.001 | 0.017 (ff and ff_rhigh, 85 C) |
| tail | M11 | 15 | 3.21 | 4.79 (ff, 85 C) |
| folding sources | M3, M4 | 11 PMOS units each | 2.15 | 3.11 (ff, 85 C) |

The unit devices of the core are large because a threshold difference between MB1 and MB2 adds
directly to n UT ln K, which is only about 52 mV. With units of 1 um by 2 um, 40 mismatch samples at
tt (`signoff sim signoff/fc_ota.toml ac --schematic --corner tt --samples 40`) gave a sigma of 7.4 %
in the unity-gain bandwidth and 5.4 % in the supply current. With 4 um by 8 um the same run gave
2.1 % and 1.5 %.

The unity-gain bandwidth needs gm1 = 2 pi 1 MHz (5 pF + about 0.2 pF) = 32.7 uS, and 36 uS with a
10 % margin, at the point of highest R. At ss, res wcs and -20 C, Ib is 0.147 uA and ID1 is 1.14 uA
(7.8 Ib, because the tail sits at a larger VDS than MB1). gm1 is 39.0 uS at gm/ID 34.2, so
UGB = 39.0 uS / (2 pi 5.2 pF) = 1.19 MHz, and the ac bench reads 1.14 MHz there. The supply current is
2 ID3 plus the bias. It is largest at the point of lowest R and 85 C (ff, res bcs), where
2 x 3.11 + 0.28 + 0.28 + 0.15 + 0.02 = 6.95 uA against 6.95 uA from `make points` and the limit of
8 uA.

ID8 = ID3 - ID1 is the difference of two mirrors of opposite type. It is 0.54 uA at tt and 27 C but
moves from 0.39 to 0.76 uA over the 15 points, and ID8/ID1 from 0.28 to 0.41, because the PMOS and
NMOS mirrors drift apart over corners. Mismatch adds to this, which the mc rows of the sign-off
configuration cover (case C1 of doc/design_review.rst).

## Common-mode window

The buffer benches put INP, INN and OUT at one voltage. The lower edge is set by the output branch of
the mirror (VGS8 + VDSsat10) and by VGS1 + VDSsat11, the upper edge by VDD - VSD3 - VSDsat6. M3 and M4
sit at gm/ID of 13.4 S/A at tt and 27 C (10.5 at ff and 85 C, 16.6 at ff_rhigh and -20 C), so that
their VDSsat stays near 0.15 V. At -20 C they leave the range of 10 to 14 S/A that review finding R2
asks for, which widens the window at the cost of some gm3. `make window` (design/window.sh) reads the
open-loop gain at 1 Hz against vcm at the 15 points:

| vcm (V) | 0.35 | 0.40 | 0.45 | 0.50 | 0.55 | 0.60 | 0.65 | 0.70 | 0.75 |
|---|---|---|---|---|---|---|---|---|---|
| least gain (dB) | 49.2 | 60.4 | 69.0 | 71.5 | 71.5 | 71.3 | 70.3 | 66.2 | 53.9 |

The window with at least 60 dB runs from 0.40 to 0.73 V between the interpolated edges (0.33 V), and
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
| M1, M2 | 8 | flicker area, see the noise terms below |
| M3, M4 | 20 | two 10 um devices in series, flicker of the folding sources |
| M8, M9 | 8 | flicker, below the L8 limit of 9.7 um |
| M5, M6, M7, M10 | 2 | output resistance of the cascodes |
| M11, MB1, MB2, MB7 | 8 | matching of the core and the tail mirror |

L8 limit (review finding R7). The mirror pole gm8 / (2 pi 2 cgg8) at ss and 85 C must stay above
three times the unity-gain bandwidth there (3 x 1.14 MHz = 3.41 MHz). M8 at 3 um by 10 um gave
3.16 MHz in an earlier sizing, so M8 and M9 are 2.4 um by 8 um at the same W/L. At 0.585 uA this gives
gm8 = 7.18 uS, cgg8 = 114 fF and a pole of 5.00 MHz. At fixed gm/ID and current the pole scales with
1 / L8 squared, so the limit for this NMOS mirror is 8 um x (5.00 / 3.41)^0.5 = 9.7 um.

No device is longer than 10 um. The writer turns the 20 um of M3, M4, MB3, MB4 and MB8 into two
10 um devices in series with their gates joined.

## Noise at 1 kHz

Hand estimate at tt and 27 C from the single-device runs above. Flicker density scales with 1 / (W L)
at equal bias, so the NMOS device gives 279 nV2/Hz x 640 um2 and the PMOS device 860 nV2/Hz x 640 um2
of flicker power at 1 kHz. Thermal terms are 4 k T gamma / gm with gamma 0.7 for NMOS and 1.3 for
PMOS, and gm from `make points` (gm1 = 44.8 uS, gm3 = 28.7 uS, gm8 = 8.24 uS).

| term | device density (nV2/Hz) | gain to input | input (nV2/Hz) |
|---|---|---|---|
| M1, M2 | 529 each | 1 | 1058 |
| M3, M4 | 834 + 749 = 1583 each | (gm3/gm1)^2 = 0.411 | 1302 |
| M8, M9 | 9302 + 1407 = 10709 each | (gm8/gm1)^2 = 0.034 | 725 |
| total | | | 3085, so 55.5 nV/rtHz |

The noise bench reads 56.0 nV/rtHz at tt and 27 C on the schematic. The folding sources are the
largest term after the input pair, which is why they are 20 um long.

## Crossings

The specification's corners pair the resistor extremes with ss and ff. `make crossings`
(design/crossings.sh) runs the op, ac and noise benches on the schematic at sf and fs against both
resistor extremes at -20 and 85 C. All eight points meet the binding limits: the least gain is
72.0 dB (sf, res bcs, 85 C), the least unity-gain bandwidth 1.16 MHz (sf, res wcs, 85 C), the most
noise at 1 kHz 63.5 nV/rtHz (sf, res wcs, 85 C) and the most supply current 6.68 uA (fs, res bcs,
85 C).

## Figures

Worst of the 15 points, before extraction (`signoff sim signoff/fc_ota.toml BENCH --schematic`) and
after RC extraction (`signoff run signoff/fc_ota.toml`, verdict SIGNOFF PASS):

| row | schematic | extracted | point (extracted) | limit |
|---|---|---|---|---|
| dc_gain | 71.5 dB | 71.5 dB | ss_rlow, 85 C | 60 dB min |
| unity_gain_bw | 1.138 MHz | 1.111 MHz | ss, 85 C | 1 MHz min |
| phase_margin | 73.5 deg | 70.5 deg | ff, 85 C | 60 deg min |
| noise_1k | 65.5 nV/rtHz | 65.6 nV/rtHz | ss, 85 C | 80 nV/rtHz max |
| supply_current | 6.95 uA | 6.92 uA | ff, 85 C | 8 uA max |
| start_up | 0 us | 0 us | all 15 points | 100 us max |
| area | | 12173 um2 | bounding box | 20000 um2 max |

The unity-gain bandwidth has the least margin (11 %). Over 40 mismatch samples at tt the extracted
block stays between 1.21 and 1.29 MHz, 71.9 and 73.5 deg, 54.2 and 58.5 nV/rtHz, and 4.62 and 4.87 uA.

The stretch row of the charge amplifier misses its bound: 1214 nV/rtHz at ff and 85 C against
880, and above the bound at 5 of 15 points. Its noise gain is not 11 but 1 + (10 pF + Cin) / 1 pF.
On the schematic at tt and 27 C the output noise is 13.9 times the input noise, which puts Cin at
about 2.9 pF. At ff and 85 C the ratio grows to 21, and an ngspice breakdown of the noise
contributions in the chargeamp deck puts the largest terms on the gate current of M2. A smaller input
pair trades this against the flicker noise of the pair, and the row stays in signoff/pending until
the sizer makes that trade.
