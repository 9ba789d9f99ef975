# ARLEN

ARLEN sizes low-power folded-cascode amplifiers for capacitive MEMS readouts on IHP SG13G2 and
carries them to sign-off. It is written in Tcl 8.6 and tested with tcltest. It drives ngspice through
plain decks and Magic through Tcl. The input-pair length comes from the flicker-noise optimum of
"Designing CMOS folded-cascode operational amplifier with flicker noise minimisation" (Chan, Ng, Siek
and Lau, Microelectronics Journal, Sections 2 and 3).

The first block is `fc_ota`, a folded cascode with a low-voltage cascode mirror and its bias inside
the cell. The sizer sizes every device of it from spec/mems_readout.spec and writes
design/fc_ota.sizes.tcl, from which every view is written and which `make` signs off (Sizer). The
design sized from hand calculations and single-device runs (fc_ota hand sizing) is kept in
design/fc_ota_hand.sizes.tcl and builds with `make SIZES=design/fc_ota_hand.sizes.tcl`.

| port | direction | function |
|---|---|---|
| INP | input | non-inverting input |
| INN | input | inverting input |
| OUT | output | single-ended output, 5 pF load |
| VDD | supply | 1.2 V |
| VSS | supply | ground, the only substrate tie |

## Commands

    make          # size from spec/mems_readout.spec, write the netlist and benches, lay out fc_ota and run the sign-off
    make test     # the tcltest suite, the sizer, the mirror study, then the whole build and `signoff run signoff/fc_ota.toml`
    bin/arlen size spec/mems_readout.spec   # size from a spec file, print the steps, write design/fc_ota.sizes.tcl
    bin/arlen write                         # write views/fc_ota.spice and benches/*.sp from design/fc_ota.sizes.tcl

`make test` is the project's test command, and .ci/run calls it. It sizes the default spec before the
sign-off, and a test holds design/fc_ota.sizes.tcl equal to what the sizer writes. After the sign-off it checks that
doc/signoff_figures.md and the figures in signoff/pending are what `make figures` makes of that run.
Signed-off figures are copied, never retyped. A pending row carries its figure in one phrase,
"greatest figure VALUE UNIT at POINT (copied by make figures ...)", which `make figures` rewrites from
spec/values.csv. Other targets run parts on their own.
CI uses the committed tables and runs one KF bin, the 20 um stack of its width bin, one gm/ID
length and one rppd point again, which must agree with the committed rows within 1 %. The full
`make char` (1017 decks, 28 s on 8 workers on 2026-12-26) runs outside CI and gives every table
back bit for bit. A test named in
tests/misses is a listed miss: it runs and is printed, but does not fail the suite, and it also
stands in signoff/pending. `tclsh tests/all.tcl noise -match noise-I1` runs one case of one file.
tests/all.tcl runs the files as many at a time as there are cores, the largest first, and prints
their outputs in the order of the files.

| target | result |
|---|---|
| `make size` | `bin/arlen size spec/mems_readout.spec`: design/fc_ota.sizes.tcl, with the steps in build/sizing/mems_readout.tcl |
| `make write` | `bin/arlen write`: views/fc_ota.spice and benches/*.sp from the sizes file |
| `make netlist` | views/fc_ota.spice from the sizes file |
| `make benches` | benches/*.sp from benches/templates |
| `make gds` | build/gds/fc_ota.gds from layout/fc_ota.tcl in Magic |
| `make signoff` | `signoff run signoff/fc_ota.toml` |
| `make sizer` | `bin/arlen sizer`: doc/sizer.md, the sizing of spec/mems_readout.spec step by step, its predictions against the signed-off figures and the hand design, with the current model checked on the operating points of both designs at tt 27 C, ss -20 C and ff 85 C |
| `make char` | `bin/arlen char` and `bin/arlen report`: the tables under char/sg13g2, doc/characterisation.md and the rows arlen:char:ends-* of signoff/pending, the bins whose value misses one of their end devices |
| `make core` | `bin/arlen core`: doc/equation_core.md from the equation core, with the core's predicted input noise of fc_ota against the noise bench on its schematic at tt 27 C, ss 85 C and ff -20 C |
| `make compare` | the single-device noise comparison that chose the input type |
| `make window` | open-loop gain against vcm at the 15 points, and the window with at least 60 dB about vcm |
| `make points` | operating points, branch currents and ID8/ID1 at the 15 points |
| `make crossings` | op, ac, stb and noise at sf and fs against both resistor extremes, with the worst of each figure |
| `make mirror` | saturation margins of the cascode mirror at the 15 points, for the design, the self-biased mirror of the first block and the four low-voltage attempts in design/mirror, with M8, M9 and M10 binding |
| `make cascode` | VDS8 of the mirror's cascode bias at six points against Ib RB2 plus UT ln r, the shift read from the gm/ID tables, and that shift times n |
| `make mc` | the offset bench over 500 fixed-seed mismatch samples at tt on the extracted block, with the spread and yield of every row it measures (`design/mc.sh N BENCH ...` for other draws) |
| `make loopbreak` | the beta multiplier's loop cut at the gates of MB3 and swept, with and without the start-up, at ten points and tt 27 C; one crossing each |
| `make share` | sigma of the unity-gain bandwidth at ss and -20 C with mismatch in one group of devices at a time, the hand figure of the bias core, and that figure at the 15 points |
| `make figures` | doc/signoff_figures.md from the spec table of the last `signoff run`, and the figures of the pending rows from its spec/values.csv |
| `tclsh lib/arlen/runs.tcl BEFORE AFTER` | every figure of two spec/values.csv files side by side, each row's greatest change against what a change of solver or step may move it; exit 1 if a row moves more |

## Tools

The project needs ngspice, Magic, KLayout with its Python module ($PYTHON_EXE), Netgen, OpenVAF,
tclsh with tcllib, the IHP SG13G2 kit under $PDK_ROOT, and `signoff`, the machine's sign-off command.
`signoff run signoff/fc_ota.toml` judges the block: DRC, LVS and extraction of the layout, then every
row of the specification on the RC-extracted netlist at the corners tt, ss, ff, ss_rlow and ff_rhigh
and at -20, 27 and 85 C. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that
everything that failed is listed in signoff/pending with its reason. The project's own rows
output_low and output_high (the swing bench, whose post script is lib/arlen/swing.tcl) sit in
signoff/fc_ota.toml. The block ends in SIGNOFF PASS. signoff/pending still holds the missed stretch
row of the charge amplifier, which does not fail the spec group, and the parts not built yet, so no
release is cut.

## Simulators and run time

Every sign-off simulation runs on KLU (`[spice] options` in signoff/fc_ota.toml). The noise and
charge-amplifier benches switch to Sparse in their control blocks, because ngspice refuses .noise
under KLU, and the swing bench stays on Sparse, because under KLU some of its levels lost their
operating point. Those three skip the first plain Newton pass (`noopiter`), which fails on the
extracted netlist. The servo benches (ac, cmrr, psrr) carry no nodeset, which made the operating
point singular under KLU, and take spice3 gmin stepping (`gminsteps=3`) before source stepping:
at ff_rhigh and 27 C the default dynamic and true gmin steppings both failed after about 30 s an
operating point. ARLEN's own runner passes a failed gmin stepping only where source
stepping then completes the operating point. The swing bench bisects each 60 dB edge on its 20 mV grid in at most 13
levels instead of running all 51. The studies of design/*.sh run on KLU as well, on the design that SIZES names, except `make share`, whose ac runs stay on Sparse: under KLU one of its samples on the sizer's design ended in a false operating point. On the schematic KLU
passes through a singular matrix at 10 of the 15 points of `make mirror` and ends where Sparse ends
(margins within 0.1 mV), so the sizer's operating-point check, whose runner refuses that warning,
stays on Sparse. The hand sizing note (Solver and time steps) compares a whole sign-off run
under these settings with one under the settings before, figure by figure.

| `.ci/run`, clean clone, empty HOME | commit | time |
|---|---|---|
| 8 cores | 5d24f2a | 9 min 25 s |
| 2 cores (`taskset -c 0,1`) | e0c9e8f | 24 min 19 s |
| 2 cores, the sizer's design, before `gminsteps=3` | 9eef498 | 27 min 58 s and 30 min 35 s |
| 2 cores, the sizer's design | 0aac73c | 22 min 14 s |
| 8 cores, before these settings | 18737da | 50 min 22 s |

e0c9e8f has the benches and sign-off configuration of 5d24f2a, which added tests of the comparison
script and a comment in the swing deck. On 8 cores the faults take about 220 s of it, because each
fault runs its points one after another.

## Checks that are not run

| check | reason |
|---|---|
| the kit's antenna deck | signoff does not check antennas on a drawn layout, and the project does not run the deck yet; it stands in signoff/pending as arlen:layout:antenna until the layout rule script runs it |
| swing levels between the bisected ones | the swing bench takes the gain to fall monotonically away from vcm on each side, which held on all 15 curves of the full 51-level grid in the last run before bisection (hand sizing note, Solver and time steps); a dip below 60 dB inside the output range would not be seen |
| density and fill rules | fc_ota is not a finished tile, so its configuration does not ask signoff for them |
| gain across the output range in the dc_gain row | the ac bench reads dc_gain with OUT at vcm; the swing bench reads the open-loop gain over the output range for the rows output_low and output_high |
| `make window`, `make points`, `make crossings`, `make loopbreak`, `make mc`, `make share`, `make core`, `make cascode` and the full `make char` | design studies outside CI. CI regenerates doc/sizer.md with its operating-point check, runs the cascode check at tt and 27 C and the second spec's design on its schematic benches at tt and 27 C (tests/sizer.test), and runs the window, points, crossings and loop-break scripts on a stand-in ngspice (tests/study.test, tests/loopbreak.test), the parser of `make mc` on written values, the bias core's share against its hand figure over 100 samples (tests/share.test), the core's noise check, one characterisation bin again, the compare deck and `make mirror` in full |

## Layout of the repository

| folder | contents |
|---|---|
| bin | `arlen`, the command line (`arlen size`, `arlen write`, `arlen sizer`, `arlen char`, `arlen report`, `arlen core`) |
| spec | spec files of the sizer, one `key value unit` line each; mems_readout.spec is the default |
| lib/arlen | sizes file reader, circuit topology, ngspice runner, table look-ups (by gm/ID or current density, between drain voltages), equation core (noise.tcl), its noise check against the schematic (noise_check.tcl) and its note, input-type comparison, study summaries, the swing bench's edge finder (swing.tcl), the sign-off figures copier (figures.tcl), the mismatch summary (mc.tcl), the loop-break check (loopbreak.tcl), the mismatch share study (share.tcl), the comparison of two sign-off runs (runs.tcl), the spec file reader (spec.tcl), the first half of the sizer (sizer.tcl), its second half with the sizes file (sizer_design.tcl) and its steps and note (sizer_report.tcl) |
| lib/arlen/char | characterisation decks, noise fits, the kit file and the characterisation note |
| char/sg13g2 | gm/ID tables (VDS from 0.05 to 0.6 V), KF tables up to each device's peak gm/ID, KF tables of the end devices of every length bin (kf_end_TYPE.tsv: 0.13, 2 and 5 um and stacks of 20 and 60 um), and rppd tables (generated by `make char`, committed) |
| lib/arlen/write | netlist and bench writers |
| design | sizes file (written by the sizer), the hand design's sizes file, input-type deck, studies (window, operating points, crossings, mirror, loop break, mismatch draws and shares), the low-voltage mirror attempts and their records (design/mirror) |
| views | netlist (generated) |
| benches | ngspice decks (generated) and their templates |
| layout | Magic Tcl layout script and its helper library |
| signoff | sign-off configuration, locked limits, pending list |
| doc | design notes, the characterisation, equation-core, sizer and sign-off figures notes (generated), the hand design's sign-off figures as the run of commit 166a002 left them (doc/signoff_figures_hand.md) and the review table; doc/templates holds the notes' templates |
| tests | tcltest files; tests/cases holds inputs written here, tests/fixtures files from elsewhere (the document's KF tables); tests/cases/tables_rhigh holds rhigh figures from tests/cases/rhigh.tcl for the sizer's budget stop, tests/faults the planted bugs, tests/misses the failing cases that stay listed |

The specification in signoff/fc_ota.limits.toml is a locked copy and is never edited here.
