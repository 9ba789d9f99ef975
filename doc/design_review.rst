Design review findings
======================

The findings R1 to R10 come from the review of the design plan, R12 to R15 from the review
of the first block, R16 and R19 from the review of the sign-off's run time, and R20 to R24 from
the review of the characterisation along the length of a bin. The cases C1 to
C3 come from a second reading of the plan and the specification, C4 from a probe of the
output range of the schematic, and C5 from a reading of the sign-off figures note.
Each finding whose part exists was checked with the shortest simulation that would show it. A
finding whose part is not built yet was not checked, and its "covered by" entry says "not built
yet" with the key under which the part stands in signoff/pending. "Covered by" names the test or run
that guards the finding today, and says where that run is outside CI. Figures are given once, in the
fc_ota hand sizing note, and the entries name its section.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - no.
     - failing case
     - severity
     - fix, or reason for none
     - covered by
   * - R1
     - A beta multiplier moves gm and current together. With rhigh the current at the lowest R and
       85 C is about 3 times the current that just meets 1 MHz at the highest R and -20 C.
     - high
     - rppd reference of 47 segments. gm1 is set at the point of highest R (ss, -20 C) and the
       supply current checked at the point of lowest R and 85 C (ff). Both figures, the resistor
       and every bias branch with its worst-point current are in the hand sizing note, Currents and
       transconductance (``make points``). The sizer takes the point of highest R from the resistor
       table, predicts the supply current at all 15 points and stops over the budget less its
       margin with every branch printed (Sizer, Currents).
     - op bench at all 15 points; planted fault tests/faults/bias_mirror_doubled.patch; the rppd
       table of ``make char``, one point of it run again in tests/char.test; the sizer's rhigh stop
       and its budget just past and just inside (tests/sizer.test, sizer-rhigh-stop and
       sizer-budget-*)
   * - R2
     - One voltage sets input and output DC in every buffer bench, and with the folding sources in
       strong inversion the common-mode window closes.
     - high
     - M3 and M4 in weak inversion, held just inside saturation by the cascode bias MB8 (see C4).
       The window with at least 60 dB at all 15 points and the place of vcm in it are in the hand
       sizing note, Common-mode window (``make window``). The sizer predicts the window at the 15
       points from the devices it draws, puts vcm at its centre and stops on a window under the
       step plus its margin (Sizer, The rest of the amplifier).
     - ``make window``, which CI does not run; ac and stb at all 15 points in ``signoff run``; the
       sizer's window stop just past and just inside, and a spec whose step asks more than the
       predicted window (tests/sizer.test, sizer-window-stop and sizer-window-stop-spec)
   * - R3
     - The VDD source current reads negative, and a start-up time taken against the run's own final
       value passes a dead core.
     - high
     - op prints -i(Vdd) in uA and prints no figure when it is not positive. t_on is the last exit
       from the 1 % band around vcm after the ramp, 0 when OUT is already inside. A run that ends
       outside the band prints the time to its end (300 us) as a lower bound, so a dead core fails
       the row as a figure. A void run would count as an error in ``signoff run``, and the planted
       fault must turn a passing item into a failing one.
     - tests/benches.test stand-ins (settled early, late, never, ringing, reversed current);
       planted fault tests/faults/startup_removed.patch
   * - R4
     - With the document's binned KF an iteration from a guess has two stable answers.
     - high
     - The closed form is solved once per bin, a solution counts only inside its own bin
       [lower, upper), the least predicted noise wins and the other stationary points and edge
       minima come back as notes (lib/arlen/noise.tcl). I2 uses fixed KF values.
     - tests/noise.test: noise-I1, noise-I2, noise-least-first and noise-least-second (two
       stationary points in both orders), noise-bin-lower-edge; planted fault
       tests/faults/mu_inverted.patch; the literal I2 case is a listed miss (arlen:I2:literal)
   * - R5
     - In weak inversion the closed-form L1 lands about 1.6 times below the minimum of the noise
       curve.
     - medium
     - The core gives both figures, the closed-form L1 with effective mobilities solved in at most
       ten passes and the minimum of the predicted curve. With the pair's own width and current
       (80 um, 1.5 uA) the closed form gives 1.999 um and the curve 9.01 um (``bin/arlen core``),
       so the gap is wider in deep weak inversion. I3 against an ngspice sweep, run twice with the
       second miss listed, is not built yet.
     - tests/noise.test (noise-kit-fixed-point, noise-kit-grid); I3 and the sweep (not built yet,
       arlen:I3 and arlen:sweep)
   * - R6
     - A textbook thermal factor and a KF from tt 27 C alone underestimate the noise at 85 C.
     - high
     - The hand estimate uses gamma from the single-device runs (0.70 NMOS, 1.3 PMOS), and the
       noise bench is judged at all 15 points. Its worst point before extraction is in the hand
       sizing note, Figures, and after extraction in the sign-off figures note. The per-bin fit is
       part of the characterisation.
     - noise bench; KF_eq and gamma_eff per bin at nine points up to the peak of gm/ID
       (``make char``, tests/char.test); the hand design's predicted noise against .noise at tt
       27 C, ss 85 C and ff -20 C (tests/core_report.test, core-report-hand-noise); the same for
       the sizer's design (not built yet, arlen:I4)
   * - R7
     - The mirror pole of a long M8 is set by its fT and can fall below the unity-gain frequency.
     - high
     - L8 = 8 um, below the limit of this mirror that the hand sizing note derives from the pole
       at ss and 85 C (Lengths, ``make points`` and the ac bench on the schematic). A first choice
       of 3 um by 10 um put the pole below three times the unity-gain bandwidth and was shortened.
       The sizer derives the limit from the tables and refuses a longer L8 of the spec with the
       figure (Sizer, The rest of the amplifier).
     - stb at all 15 points; the sizer's L8 stop just past and just inside and a spec with L8 of
       9 um (tests/sizer.test, sizer-l8-limit and sizer-l8-limit-spec); the tables' mirror pole
       against an operating point of the hand design at ss and 85 C (sizer-mirror-pole-run)
   * - R8
     - The planted "M8 length cut to the minimum" need not drop the gain below 60 dB.
     - medium
     - The entry aims at dc_gain, the row that the list of planted faults names, and a second one
       at noise_1k; a miss is listed with its figure.
     - not built yet (arlen:fault:m8-cut)
   * - R9
     - A datasheet that names its commit differs on every regeneration, and committed tables can
       drift.
     - medium
     - Figures name the command that made them. CI regenerates one characterisation bin.
     - tests/char.test runs one KF bin, one gm/ID length and one rppd point again against the
       committed tables; the datasheet (not built yet, arlen:datasheet)
   * - R10
     - The LV model is valid up to L = 10 um, and the plan drew 20 um devices.
     - medium
     - Lengths above 10 um are written as series stacks of equal devices of at most 10 um.
     - tests/netlist.test (20 um case); LVS of M3, M4, MB3 and MB4 in ``signoff run``; the
       characterisation grid ends at 10 um
   * - C1
     - ID8 = ID3 - ID1 is a small difference of two mirrors of opposite type, and binding rows run
       without mismatch.
     - high
     - The range of ID8/ID1 over the 15 points is in the hand sizing note, Currents and
       transconductance (``make points``). The core and tail units were enlarged to 4 um by 8 um
       after 40 samples at tt showed a sigma of 7.4 % in the unity-gain bandwidth, and the core
       units to 8 um by 16 um for R12. Project rows
       repeat gain, bandwidth, phase margin, noise and supply current over 40 fixed-seed mismatch
       samples at tt, and again at the point where each row is worst after extraction (hand sizing
       note, Mismatch). The sizer sets a floor for ID8 from the 3-sigma error between the M3 and
       M11 mirrors with the kit's matching coefficients, at every point, and raises ID3 until ID8
       clears it (Sizer, ID8 floor).
     - rows mc_* and mc_*_worst of signoff/fc_ota.toml; ``make mc`` for longer draws, outside CI;
       the sizer's ID8 floor (tests/sizer.test, sizer-floor-*)
   * - C2
     - The sizer's first remedy for excess noise (M3 and M4 towards moderate inversion) raises the
       white noise of the folding sources.
     - medium
     - A remedy step is kept only if the predicted worst-point noise falls. Where the thermal part
       dominates at the worst point the sizer lowers gm3 or raises ID1 first, and only then lowers
       ID8 or widens the pair (Sizer, Noise remedies).
     - tests/sizer.test: sizer-remedy-gm3-raised (a step that raises gm3 at 10 kHz, where the
       thermal part dominates, is not kept), sizer-remedy-id1-cure and sizer-remedy-order
   * - C3
     - With the document's tables, L3 = 20 um, L8 = 1.2 um, ID3/ID1 = 1.25 and ID8/ID1 = 0.25, no
       bin holds its own solution of Eq. (9).
     - medium
     - The case holds for an NMOS input, where every bin's solution lies outside it. The core
       returns the edge of least predicted noise (2.0 um in noise-C3) marked as an edge result. With a PMOS input
       the 0 to 2 um and 2 to 5 um bins hold their own solutions.
     - tests/noise.test: noise-C3, noise-edges-both-orders, noise-polarity-document
   * - C4
     - The low-voltage cascode mirror of the document's Fig. 2 needs VDSsat8 < VDS8 < VGS8 - VDSsat7.
       A first attempt left about 10 mV of that window at ff and 85 C, and the self-biased mirror
       that replaced it holds OUT above VGS8 + VDSsat10, so the output swing was never measured.
     - high
     - The swing bench measures the output range with at least 60 dB at all 15 points, against
       output_low at most 0.30 V and output_high at least 0.85 V. Three low-voltage mirrors were
       judged by the window of M8 and M7 and kept the self-biased mirror. The fourth, judged by the
       rows, is the design: its cascode bias follows VDSsat8 (R13), M8, M9 and M10 hold their
       margins at every point, and M7 works below its vdss on the diode side, which the window of
       the first three counted as binding (Output swing, attempt 1 to 4). The upper edge rose
       from 0.739 V to 0.871 V on the schematic with M3 to M6 in weak inversion and MB8 in moderate
       inversion.
     - rows output_low and output_high of signoff/fc_ota.toml (swing bench); ``make mirror`` in
       ``make test``; tests/swing.test (edge finder on stand-in curves), tests/swing_hand.test
       (edges and mirror margins at tt and 27 C against hand estimates)
   * - C5
     - The 3-sigma offset row judged only the band's upper end, so a band of -8 to -2 mV would pass
       and the figures note printed that end as its worst.
     - medium
     - The locked row holds min = -6.
     - offset_3sigma in ``signoff run``
   * - R13
     - The cascode bias of the low-voltage mirror, a diode MB6 at r times the current density of M7
       over a resistor, gives VDS8 = I R + UT ln r, not I R + n UT ln r, because MB6 and M7 share
       gate and bulk and differ in source. The plan's form overstated VDS8 by (n - 1) UT ln r,
       which at 85 C takes most of a 20 mV design margin.
     - medium
     - MB6 at 16 times the density of M7 at tt and 27 C over RB2 of the core's rppd (720 um in 36
       segments), so that I RB2 is n UT ln K times RB2 / RB1 of the core's own current, free of the
       resistor corner. ``make cascode`` sets the simulated VDS8 against both forms at six points
       (Output swing, attempt 4). MB6 sits near moderate inversion, where UT ln r reads 8 to 12 mV
       low, so the shift is read from the gm/ID tables, which is UT ln r in weak inversion.
     - tests/sizer.test: sizer-cascode-vds8-run (the tables' shift at tt 27 C within 6 mV, the
       shift times n more than 6 mV off), sizer-cascode-shift-weak, sizer-cascode-vds8-figure, and
       the listed miss sizer-cascode-vds8-literal (UT ln r, 11 mV off); ``make mirror`` in
       ``make test`` (M8, M9 and M10 binding); rows output_low, dc_gain and mc_offset
   * - R14
     - The gm/ID tables held VDS of 0.2, 0.4 and 0.6 V only, and the look-up refused every drain
       voltage between them. A high-swing mirror holds M9 at about 0.09 to 0.15 V and M10 at 0.15
       to 0.2 V at the edge of the output range, where gds/ID read at the 0.2 V edge is several
       times too small (sg13_lv_nmos, L 6.97 um, ff 85 C, VGS 0.2 V: 4.06 /V at 0.1 V against
       0.41 /V at 0.2 V in char/sg13g2).
     - medium
     - VDS points of 0.05, 0.1 and 0.15 V at all nine points (``make char``). The look-up blends
       between the two nearest drain voltages, linearly in VDS and in log for gds/ID, ID/(W/L),
       Cgg/(W L) and fT, and refuses only below 0.05 V and above 0.6 V with the figure named.
     - tests/char.test: char-low-vds-hand (gds/ID at 0.1 V in weak inversion against
       exp(-VDS/UT) and the table's Early slope), char-low-vds-refused, char-vds-between-nmos
       (a run at 0.3 V, within 3 %) and char-vds-between-pmos (a listed miss, gds/ID 15 % high);
       tests/tables.test: tables-gmid-between-vds, tables-gmid-vds
   * - R15
     - The start-up node rose only through the off-state leakage of a PMOS. A core held off through
       the operating point and then released took 300 us at ss and -20 C, against the start-up
       row's limit of 100 us, and the injector's own leakage raised every current at ff and 85 C.
     - high
     - MS3 became a pull-up with its gate on vbi, MS2 was widened to hold the node down against it,
       and MS1 was made narrow and long (hand sizing note, Start-up). The core now starts within the
       limit after a 1 ms ramp, after a dip to 0.3 V and after release from the held-off state at
       every point. ``make loopbreak`` finds one operating point of the cut loop at ten points and
       at tt and 27 C, with and without the start-up devices.
     - rows start_up, start_up_ramp_1ms, start_up_dip and start_up_release of
       signoff/fc_ota.toml; planted fault tests/faults/startup_removed.patch; ``make loopbreak``,
       which CI does not run, with its parser and script tested on a stand-in ngspice in
       tests/loopbreak.test
   * - R12
     - The threshold mismatch of MB1 and MB2 adds to n UT ln K, which is smallest at -20 C, and MB1's
       own step also reaches the tail through M11. A 300-sample draw at ss and -20 C on the extracted
       block had a sigma of 3.05 % in the unity-gain bandwidth and 3.1 sigma of margin to 1 MHz, its
       least sample at 1.004 MHz.
     - high
     - The core units went to 8 um by 16 um at the same W/L (four times the area, two 8 um devices in
       series), and RB1 to 47 segments to keep the core current. The same draw gives 1.85 % and
       7.7 sigma (hand sizing note, Mismatch). The sizer sizes its core unit so that 4 sigma of
       this term at its largest point stays within its margin on gm1 (Sizer, The rest of the
       amplifier).
     - row mc_unity_gain_bw_worst (40 samples at ss and -20 C); ``make share`` with its hand figure
       and ``design/core_sigma.sh`` at the 15 points, outside CI; tests/share.test (the largest
       share in both orders, the hand figure at one point, and the core alone over 100 samples
       against the hand figure)
   * - R16
     - The sign-off of the extracted block took 50 minutes on 8 cores and would take over two hours
       on 2. KLU alone leaves about 37 minutes on 2 cores, with the swing bench, 51 operating points
       from gmin stepping run 30 times, as the largest item.
     - medium
     - The swing bench runs the level nearest vcm and both ends of its 20 mV grid, then bisects each
       60 dB edge between grid levels, 13 levels at most, and swing.tcl interpolates between the same
       two levels as on the full grid. The noise bench reads 10 Hz and 1 kHz from one noise run.
       Every change was compared figure by figure in a whole sign-off run against the slower
       setting. A 10 ns step in the step bench moved a settling time by 1.6 % and a 0.5 us step in
       the start-up benches failed their stand-in tests, so both keep their steps (hand sizing note,
       Solver and time steps).
     - ``.ci/run`` under ``taskset -c 0,1`` (README); tests/benches.test: benches-swing-grid,
       benches-swing-far and benches-swing-hand (bisection against the full grid and the stand-in's
       own crossings), benches-swing-low-end, benches-swing-top-end and benches-swing-centre-low;
       tests/runs.test for the comparison of two runs
   * - R19
     - KLU on every simulation voided the ac bench at ss and -20 C: with ``.nodeset v(out)`` the
       operating point went singular, nominally and in mismatch samples, and ended in the transient
       fallback far from vcm. ngspice refuses .noise under KLU.
     - high
     - KLU for every run (``[spice] options``), and the ac, cmrr and psrr benches without the
       nodeset and with spice3 gmin stepping (``gminsteps=3``), since the default steppings failed
       after about 30 s an operating point at ff_rhigh and 27 C. The noise and charge-amplifier benches switch to Sparse in their control blocks
       and skip the failing first Newton pass (noopiter), and the swing bench stays on Sparse with
       noopiter. The project's own runs of the block follow the same choice.
     - every row, point and sample of the sign-off under the new settings against the run before
       (hand sizing note, Solver and time steps); the op check of each servo bench voids a run whose
       OUT is more than 50 mV from vcm
   * - R20
     - The open bin's ends would be 5 and 10 um, with its sample at 10 um, so its spread would read
       1 by construction and every length above 10 um would be refused, though the core reads M3 at
       20 um and the I3 sweeps go to about 36 um at 10 Hz.
     - high
     - Series stacks of 10 um devices, drawn as the netlist draws them, at 20 um and 60 um extend
       the open bin; the look-up along L reads them in log of the drawn L and refuses a length past
       60 um with the figure (characterisation note, Along the length of a bin).
     - tests/char.test: char-along-second-simulation (a 20 um stack of 5 um width within 20 % in
       power of the look-up, 1.0015), char-stack-against-single (the stack's method on two 5 um
       segments against one 10 um device); tests/tables.test: tables-along-beyond,
       tables-along-committed; char-regenerate-end runs the 20 um stack again in CI
   * - R21
     - A closed bin's end just under its upper edge leaves lengths in [end, 2.0) and [end, 5.0)
       outside the fitted ends, though the core evaluates 1.99875 and 1.99989 um.
     - medium
     - A closed bin's upper end is the next bin's lower edge itself, one device serving both bins.
     - tests/tables.test: tables-along-edge (exactly 2.0 and 1.99989 um), tables-along-between
   * - R22
     - A 0.13 um end device cannot reach 22 S/A: sg13_lv_pmos at ff and 85 C peaks at 21.76 S/A
       (W 38.7 um) and 20.14 S/A (W 0.474 um), the measure falls out of its interval and the fit
       stops on a missing VGS.
     - medium
     - A fixed gm/ID is fitted only where it lies at most at 95 % of the device's own peak, and a
       point not reached is recorded with the peak, never filled; the look-up blends only within the
       densities common to its two devices. 13 rows are recorded so, all at 0.13 um and 85 C
       (characterisation note, Along the length of a bin).
     - tests/char.test: char-end-missing-point (sg13_lv_pmos, 0.13 um, ff 85 C), char-end-left-out,
       char-reached-garbled; tests/tables.test: tables-along-common, tables-along-unfilled
   * - R23
     - An edge test of 2 % cannot tell the fix from the old step, which is 1.8 to 1.9 % at 5 um at
       1 kHz, and in R17's case the least point of the predicted curve is the step itself.
     - medium
     - The predicted curve reads KF_eq along L, and its two sides at each bin edge agree to 0.1 %
       at 10 Hz and 1 kHz, at tt, ff and ss; the bin form's step stays over 1 % there (equation-core
       note, The curve along the length of a bin).
     - tests/core_report.test: noise-along-edges, noise-along-r17 (the least point along L away from
       every edge, the bin form's within one grid step of 5 um)
   * - R24
     - The 1.5 rule on the table does not judge what the closed form does with it: a bin reading
       1.15 times low at 1.99 um moves the hand pair's closed-form winner out of its bin.
     - medium
     - The closed form keeps one KF_eq a bin and is also solved with every bin's lower-end and
       upper-end values, for the hand pair and the sizer's pair at 10 Hz and 1 kHz; a case whose
       winner or set of stationary points changes is listed with both lengths (equation-core note,
       The closed form at the bin ends).
     - tests/core_report.test: noise-ends-closed-form, a listed miss (the hand pair's upper ends),
       and noise-end-change; signoff/pending: arlen:core:ends-hand
