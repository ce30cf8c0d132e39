Coaxtune design review table
============================

1. Scope
--------

The design review of Coaxtune had five rounds. The first read the architecture
before any circuit existed (R1 to R9). The second read the first whole circuit
at transistor level (R10 to R19). The third read the architecture for the drawn core,
the model and the logic (R20 to R25). The fourth read the drawn core, the model
and the logic as built (R26 to R34), and ran cases the project had not run on
that circuit (R40 to R42). The fifth read the plan for the drawn signal path
and the tuning (R35 to R39). R43 to R45 were found later, on the drawn
circuit. Each finding needs a test or run that
shows it handled. This table names that test or run and its result. R35
to R38 belong to the tuning, which is not built yet, and are not in it.

Results are from the run named in each row. Unless a row says otherwise, the
whole-filter figures come from a clean-clone ``signoff run
signoff/coaxtune.toml`` of ``make test``, with OTA3 simulated from its Magic
extraction and the other blocks as schematics: that of commit cf35245 for
rows R1 to R25, that of commit d065bec for rows R31 to R34 and R40 to R42,
and that of commit 24846d6 (recorded in the README), with OTA3, cdu and
outmirror extracted, for rows R26 to R30 and R39.
Severity is high where a locked row failed or would have failed, medium where
a margin or a claim was wrong, and low for the rest.

2. Findings
-----------

The table below gives each finding with its failing case, its severity, the
fix or the reason for none, and the test or run with its result.

.. list-table::
   :header-rows: 1
   :widths: 4 24 7 30 35

   * - 
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run, and result
   * - R1
     - The mixer's 50 kΩ ∥ 1 pF loads X: gain −3.6 dB and Q 0.88 at the first design point (R1 = 26 kΩ).
     - high
     - The p conveyor is the input port: the mixer current enters its virtual ground and its output drives X. Every bench divides by the Norton source current.
     - ``steps`` gain_db per state (row main_typ): −0.23 to −0.16 dB at tt (limit ±1 dB). Block run ``cdu_zin`` at tt inside the ``model`` bench of the clean-clone CI run of cf35245: \|Zin(p)\| 492, 548 and 611 Ω at 1, 2 and 3 MHz.
   * - R2
     - Supply ripple through vmid reaches the output with gain Q: psr 6.5% at n = 4 at the first design point.
     - high
     - Two RC sections on vmid, and 12 pF at its end (was 6 pF). The model carries vmid's ripple (from the ``bias_op`` block run) into OTA3's reference and both conveyors' references, and OTA3's own supply path into xp (from ``ota3_gm``).
     - ``ac`` psr_pct per state at every corner (row psr): 0.88 to 1.90% at tt, at most 2.06% (ff_cold, n = 4) against 5%. The 1% stretch is missed in most states; four attempts and a split of the paths are in the design notes (section 6.7). ``model`` bench, five corners: the model's psr 0.39% against 0.88% at n = 1 and 1.45% against 1.90% at n = 4 at tt; it reads 0.35 to 0.68 points low at every corner, since the conveyors' and the output mirror's own supply paths have no block run. No row judges it.
   * - R3
     - Loop excess phase times Q lifts the gain at n = 4 by 2 to 3 dB.
     - high
     - Lag budget of 1.5° for the whole loop; a 41 fF phase-lead capacitor in each OTA3 unit. The drawn OTA3 adds about 1.1° at tt (design notes).
     - ``steps`` gain_db at every corner (row main): −0.23 to −0.16 dB at tt, −0.57 dB at ss_hot (n = 4) and +0.23 dB at ff_hot (n = 4), the extremes (limit ±3 dB).
   * - R4
     - Bulk gm per current cannot buy 60 µS a unit.
     - high
     - 27.5 µS a unit from about 12 µA a unit pair; budgets of 200 µA in all. THD under mismatch later took 15 µA a unit pair (design notes 6.1, attempt 9).
     - ``supply`` idd_ua at tt, n = 4: 221.5 µA (limit 250 µA). Row ``gm_n1`` of the OTA3 configuration (extracted, alone): 26.96 to 34.51 µS over the five corners.
   * - R5
     - The conveyors' current cannot buy a low \|Zin\| at 3·f0max.
     - medium
     - R1 60 kΩ; indirect Miller compensation; \|Zin(n)\| ≤ 5% of R1 to 3·f0max.
     - Block run ``cdu_zin`` at the five corners (``signoff sim crossings/crossings.toml cdu_zin``): \|Zin(n)\| at 9 MHz 2.6 kΩ at tt, 3.5 kΩ at ss_hot, over the 3 kΩ budget at the hot corners and at ss_cold (3.2 kΩ); \|Zin(p)\| 785 Ω at most at the crossings. ``make crossings``: up to 3.6 kΩ. Not mended; row selectivity met with 2.0 dB to spare.
   * - R6
     - Start-up forward-biases the wells (0.5 to 0.7 V).
     - high
     - Power-on hold: X, n and z held at vmid and the bulk-driven tails off until vmid settles.
     - ``startup`` well_fwd_mv at every corner (row wells_startup): 150 mV at tt, 272 mV at ss_cold, the largest (limit 400 mV).
   * - R7
     - The stab bench cannot pass if it counts the resonator.
     - high
     - ``stab`` breaks the local loops only: both conveyors and the bias replica, at n = 1 and n = 4.
     - ``stab`` pm_deg, six loops, every corner (row pm): 58.5° at tt, 53.8° at ff_hot (n conveyor), the least (limit 50°); replica loop about 90°. The measurement refuses a run that misses or repeats a loop.
   * - R8
     - The model leaves out what loads X and z.
     - high
     - The model takes the Norton source, the node capacitances, Zin and the gains, gm per state complex at f0.
     - ``model`` f0_err_pct, four states at each of the five corners (clean-clone CI run of cf35245, OTA3 extracted): −0.21 to +0.23% (limit ±5%). Without these terms eq. (5) reads 10.0 to 10.8% high; OTA3's input admittance at z (336 fF extracted) alone is about 4.7% of f0 at tt.
   * - R9
     - Two budget figures were off (gmb over temperature, OTA3's noise term).
     - low
     - Text corrected in the architecture.
     - ``ac`` f0_n1_mhz at ss_hot and ff_cold: 0.885 MHz at ss_hot and 1.361 MHz at ff_cold (row 0.8 to 1.5 MHz). ``noise`` in_pa_rthz (stretch): 10.2 to 15.5 pA/√Hz at tt, 16.4 at ss_hot, the largest (stretch 20).
   * - R10
     - THD at ff_hot starts at the n conveyor's virtual ground: ng at 0.220 V puts its low cascodes in triode, −41.3 dB.
     - high
     - n conveyor output copies without the vbn cascode, each over 10 kΩ of rppd, wider vbnc cascodes and mirror, 0.15 pF compensation. ng at ff_hot is 0.30 V since the tails' current rose (0.27 V before).
     - ``thd`` at every corner (row thd): −58.3 dB at tt, −45.1 dB at ss_cold, the worst (limit −40 dB; 4.9 dB of margin). Headroom: ``make headroom``, table in the design notes.
   * - R11
     - THD fails under mismatch: 5 of 7 samples at ff_hot, worst −36.3 dB; the nominal figure came from two HD2 terms cancelling.
     - high
     - The R10 repair takes the copies out of triode, so a threshold mismatch no longer makes a large HD2. About 10 nA of mismatch HD2 between the copies remains unexplained.
     - Row thd_mc, 10 fixed-seed samples at ff_hot: met at −41.3 dB (sample 5) in the clean-clone CI run of cf35245, after a quarter more current in every pMOS tail (attempt 9). It had missed at −39.25 dB (sample 10) once the routed decoder changed the draw; the design notes record nine attempts and a bisection of the mismatch by block.
   * - R12
     - The power-on hold does not assert for a slow supply ramp: it releases at 0.31 to 0.43 V.
     - high
     - The hold is released by a supply and bias level detector followed by a delay of about 30 µs.
     - ``startup`` (10 µs ramp, locked rows) and ``startup_slow`` (200 µs ramp, project rows) at every corner: 10 µs ramp, settling 28.5 µs at tt and 31.7 µs at worst, wells 272 mV at worst. 200 µs ramp, release margin 263 mV at tt and 226 mV at worst, wells 245 mV at worst. The slow ramp first stopped at ss_hot with 'timestep too small'. With 10 ns steps the clean-clone CI run met all four slow-ramp rows at the five corners (margin 307 mV at ss_hot).
   * - R13
     - Saturation claims in the cells do not hold at every corner.
     - medium
     - Comments corrected where triode is harmless (PU and NU copies match their reference's vds). Left open: the cdu p conveyor's low cascodes (−70 mV at ff_hot), bias's xmnc0 (−12 mV), OTA3's xdzc and xdmc (−7 mV) and outmirror's xp3c (−6 mV), all at ff_hot.
     - ``make headroom`` at the five corners, recorded in the design notes (run outside CI, schematic).
   * - R14
     - The lowpass output has the least headroom.
     - low
     - No change to the xm branch. The thd bench prints the lowpass THD.
     - ``thd`` thd_lp_db (no row): −41.6 dB at tt, −36.8 dB at ff_hot, n = 4. Under mismatch at ff_hot it reads as poor as −25.4 dB (sample run of the clean-clone CI run of cf35245).
   * - R15
     - The measurement code prints figures for broken input.
     - medium
     - coaxtune.measure refuses each case of the review's list.
     - pytest: tests/test_measure.py cases for margins outside (−180°, 180°], \|T\| above 1 at the top, fractional states and cycles, zero and negative magnitudes, falling frequencies, repeated column names, missing and repeated loops; all pass in ``make test``.
   * - R16
     - vmid carries the signal and the state steps.
     - low
     - 12 pF at the end of vmid's filter (was 6 pF).
     - ``ac`` psr per state (row psr), as R2. The step on vmid itself was not measured again.
   * - R17
     - The switches sit in the tails, not in the loop as the specification words it.
     - low
     - Kept: the tail is the only place one switch turns a unit fully off, and it keeps the switch out of gm. The model composes gm per state from the on units' gm less the TG drop's cost and the off units' leakage gm. The datasheet says what changed and why (section 6).
     - ``ota3_gm`` block run inside the ``model`` bench at ss_cold, 1.08 V (extracted OTA3, clean-clone CI run of cf35245): TG drop 45.6 mV, cost 0.67% of a unit's gm (weak-drive pass, an upper estimate), off units' leakage gm nil; ss_hot 38.7 mV and 0.69%; at ff_hot the three off units' leakage takes 0.12 µS (0.39%) from gm at n = 1. Model f0 within 0.11% of the transistors' at ss_cold.
   * - R18
     - OTA3 has no Miller capacitor.
     - low
     - Kept: OTA3 is a single-stage transconductor with no loop of its own. To be stated in the datasheet.
     - ``stab`` on every local loop, as R7.
   * - R19
     - Flicker noise of OTA3's small mirror device dominates at n = 1.
     - low
     - Not changed in this stage: xpm is still 0.5 µm by 0.3 µm.
     - ``noise`` (stretch) at every corner: 10.2 to 15.5 pA/√Hz at tt, 16.4 at ss_hot, the largest (stretch 20).
   * - R20
     - Inner-net probes break once OTA3 is drawn.
     - high
     - benches/wells.py writes OTA3's flat extracted names (xu1_cs) into the wells' control files.
     - ``thd`` and ``startup`` run on the extracted OTA3 at every corner: thd well_fwd_mv 173 mV at worst, startup 272 mV at worst (both limits 400 mV).
   * - R21
     - The slow-ramp case cannot fail: settling and wells are met even with the broken timer.
     - high
     - startup_slow prints the supply level at which the hold releases less the level at which the bias is alive; row release_slow holds it at 0 or more.
     - The old timer by hand (tt, startup_slow on the first circuit's bias): release 0.296 V, alive 0.688 V, margin −392 mV, failing the row. Sign-off: release_slow 226 to 278 mV over the five corners in the clean-clone CI run of cf35245.
   * - R22
     - A command bench can simulate the schematic in place of the extraction.
     - medium
     - The ``model`` bench writes run-time copies of its decks with $SIGNOFF_HEADER and $SIGNOFF_NETLIST in place of their own model and cell lines, the netlist before cells/coaxtune.spice, and rewrites the probes into OTA3's units to the extraction's flat names.
     - The ``model`` bench's log at every corner: it names the first OTA3 definition ('cells.spice:3 (ota3, extracted by Magic)'), finds ngspice's 'redefinition of .subckt ota3, ignored' for the top level's copy, and prints ota3_xu1_cs_v from v(xdut.xcore.xota.xu1_cs), a flat net that only the extraction has (0.702 V at tt); the schematic would stop the run on a missing vector.
   * - R23
     - A circuit fault that the model cannot see does not move a figure of the model.
     - medium
     - tests/faults/bias_ref_wide.patch: the bias's pMOS reference xmp0 at twice its width, so every vbp copy carries about half its current; the block runs share the bias and see it.
     - Clean-clone CI run of cf35245: under the patch row f0_n1 fails at ss_hot (0.719 MHz, limit 0.8 MHz) and at one more corner. Before the tails' current rose, ``signoff run signoff/coaxtune.toml --only faults`` gave 0.699 MHz at ss_hot and 0.756 MHz at ss_cold, and one ``model`` bench run at ss_hot on the patched copy showed the model's f0(1) falling with the transistors', 0.6994 against 0.6992 MHz (clean: 0.8770 against 0.8762), f0_err_pct +0.02 to +0.11%; OTA3's supply at n = 4 fell from 92.5 to 51.3 µA.
   * - R24
     - Splitting single slices for the common centroid breaks exact ratios.
     - medium
     - No slice is cut: single-slice devices and each tail's seventh slice stay whole at the array's centre.
     - Extracted fingers are all whole slices. Row ``gm_ratio`` of the OTA3 configuration (extracted, alone): 0.999 to 1.003 over the five corners (limits 0.95 to 1.05).
   * - R25
     - The decoder's flow can pass its slack rows without timing anything.
     - medium
     - A virtual clock of 10 ns with input delays (4.0 ns late, 0.1 ns early) and output delays (2.0 ns, 0) that stand for the demodulator logic (flow/constraint.sdc). flow/report.py fails a slack that is not finite or missing at any output.
     - ``flow`` bench (``signoff sim ... flow``; the clean-clone CI run of cf35245 gave the same slacks): setup slack 3.363 ns slow, 3.736 ns fast; hold 0.526 ns slow, 0.276 ns fast, 5% derate, each output timed; violations 0. With the clock and delays removed, OpenSTA printed INF at every output and report.py exited 1. pytest: 1e30, INF and nan slacks fail.
   * - R26
     - OTA3's units are loaded unequally: half units A B C D, centre, D C B A in one row, tracks first-fit; dz 131 to 75 fF from unit 1 to unit 4, unit phase −1.05° to −1.55° at 2.2 MHz.
     - medium
     - layout/ota3.py redrawn in two-dimensional common centroid, A B C D over D C B A, every track declared in the script's tables, each unit's joining tracks across the whole centre channel in one order, z and vmid between vss guards (design notes, section 11.2).
     - ``signoff extract signoff/ota3.toml ota3`` on the layout of commit 3729930 (unchanged in 24846d6): cs 85.4, dz 80.1, dm 86.0 fF in every unit (within 0.1%), pm 26.5 to 27.3 fF (3.1%), target 10%. Unit phase at 2.2 MHz (bench ``alone`` of ``signoff run signoff/ota3.toml`` in the clean-clone CI run of 24846d6) spreads 0.117° at tt and 0.105 to 0.152° at ss_cold, ss_hot and ff_cold, but 0.266° at ff_hot against the 0.2° target. At ff_hot the off units' leakage enters the figure (0.814° on the schematic), so it stands in signoff/pending as ota3_unit_phase with four recorded attempts.
   * - R27
     - Matched groups of OTA3 sit outside the common centroid: tails' seventh slices, xn2 and xn3, the pMOS mirrors, xmz and xmm 15 µm apart in y, the phase-lead MIMs in the left half only.
     - medium
     - The single slices in one centred group in mirrored unit order (A B C D over D C B A), the lower half units turned over about the centre channel so that xmz's and xmm's halves share one centroid in x and y, each xcl in two mirrored halves (xcla, xclb in the cell) (design notes, section 11.2).
     - Placement listed in the design notes, section 11.2. LVS match in ``signoff run signoff/ota3.toml`` (clean-clone CI run of 24846d6). Mismatch run of the ota3 rows (``signoff sim signoff/ota3.toml alone --samples 10`` on commit a9d56f5): gm(4)/(4·gm(1)) 0.972 to 1.058 at tt (σ 0.023) and 0.980 to 1.046 at ff_hot, unit phase σ 0.03 to 0.05° a unit. The ratio row judges the nominal figure only; the whole filter's f0 ratio under mismatch is row ratio_mc (2.023 at worst, limit 2.2).
   * - R28
     - OTA3 takes 27 811 µm² for 1 318 µm² of devices.
     - medium
     - The stage-4 floorplan: the tail's cascode beside the tail, tracks and risers at a 0.5 µm pitch, the centre channel's lines ending at the outermost risers. A goal in signoff/ota3.toml holds ota3.area_um2 at most 12 000.
     - ``signoff run signoff/ota3.toml`` in the clean-clone CI run of 24846d6: ota3.area_um2 = 11 957 (124.1 × 96.4 µm), goal met. README and datasheet from that run.
   * - R29
     - layout/ota3.py assigns tracks and risers by search.
     - low
     - Tables of net, layer and track in each of the three scripts, on layout/kit.py, whose channel raises when a pin's net has no declared track and never chooses one.
     - Reading of layout/ota3.py, layout/cdu.py, layout/outmirror.py and layout/kit.py.
   * - R30
     - z's n-well load is underestimated: cwz assumes four wells of 18 fF, the drawing has eight.
     - medium
     - Every well estimate recomputed from the drawn wells' area and perimeter with the kit's n-well diode at 0.6 V: cwz 193 fF (163 fF of eight wells and 30 fF of wire), cwpb 36 fF, cwnb 44 fF, cwm 216 fF; C1 and C2 retuned (design notes, section 11.5).
     - ``ac`` at tt after the change and the retune (clean-clone CI run of 24846d6): f0_n1 1.101 MHz, Q(1) 1.20 (hand reading of the ac response on commit 37c1ee9). pytest holds the block decks' well loads equal to the top level's.
   * - R31
     - The model's switch term cancels: g_unit = g_on/(1 − loss), then gm = n·g_unit·(1 − loss), so a change in the switch never moves f0, and its test cannot fail.
     - medium
     - coaxtune/model.py has a Switch term: a unit's gm is g_unit·(1 − sens·r_on·i_tail), with r_on and i_tail from a replica of unit 4's transmission gate held at the unit's terminal voltages in OTA3's block run (design notes, section 8.2).
     - pytest (tests/test_model.py): r_on scaled by 5 and by 20 moves f0(4) by √((1 − k·loss)/(1 − loss)) − 1 within 5% of the shift; the tail current moves f0 with the drop; the terms put back the measured gm. ``model`` bench at every corner in the clean-clone CI run of d065bec: model f0 within −0.21 to +0.24% of the transistors' (limit ±5%); the replica gives r_on = 1315 Ω and 17.5 µA at tt (0.065% of a unit's gm) and 2571 Ω at ss_cold (0.67%).
   * - R32
     - The wells' and settling measurements that feed four binding rows have no tests; a swapped sign would pass every run.
     - medium
     - benches/wells.py writes windowed wells_fwd.ctl and wells_save.ctl; one benches/settle.ctl serves the 10 µs and 200 µs ramps, the brown-out and the overdrive bench.
     - pytest (tests/test_wells.py, tests/test_settle.py): a known forward bias, a reversed junction, the swapped sign, the worse of two devices in both orders, a window, a settling waveform with a known time, an RC behind a ramp at 10 and 20 ns steps; a missing probe, vector or window gives no figure (design notes, section 9.3).
   * - R33
     - The lowpass output distorts: −41.6 dB at tt (n = 4) and −25.4 dB under mismatch at ff_hot, and no row holds it.
     - high
     - outmirror: 0.5u × 0.5u xm mirror slices hold xm low enough for OTA3's xp2c to stay saturated, and 1 µA and 4 µA sunk below the cascodes give the diodes more quiescent (design notes, section 9.1). Rows thd_lp (every corner) and thd_lp_mc (the thd_mc run's samples) of the project's own.
     - Clean-clone CI run of d065bec: thd_lp −49.3 dB at tt, −45.0 dB at worst (ff_hot, n = 1); thd_lp_mc −40.3 dB at worst (sample 8), met by 0.3 dB on its seed. With ``--seed 7`` one sample reads −37.8 dB (design notes, section 9.2); three attempts are recorded in section 9.1.
   * - R34
     - Design notes and the review table name runs and documents in words outside the project's terms, where a commit or the architecture belongs; two tests skip when their tool is missing.
     - low
     - Rephrased in commits and the architecture's terms; tests/spicetest.py and tests/test_logic.py assert that ngspice, iverilog and vvp are on PATH.
     - Reading of doc/design-notes.md and this table. pytest of tests/test_startup_slow.py and tests/test_logic.py with ngspice and iverilog off PATH: 11 failed, 2 passed, none skipped.
   * - R39
     - CI time does not close once the signal path is drawn and the tuning added (about 34 minutes against 30).
     - medium
     - Stage 3's savings (time steps, windows and spans, section 10 of the design notes) made before the drawings. The tuning is not built yet.
     - Clean-clone CI run of 24846d6 with OTA3, cdu and outmirror drawn: ``make test`` 1259 s on 8 cores (within 30 minutes), the benches' CPU time 7 606 s against 5 520 s before the drawings (design notes, section 11.7).
   * - R40
     - A brown-out to 0.55 V for 20 µs at ss_cold lets z and n fall to near 0 V in hold; the n conveyor's input device stands 523 mV over its well at the release (row 400 mV). At tt the dip does not trip the detector.
     - high
     - The hold asserts as soon as the level detector's ok falls; cdu pulls its stage-one nodes ng and pg to vss in hold, so the output copies no longer drag X, n and z down; xtr and xpdn are stronger (design notes, section 6.2).
     - ``startup`` carries the dip in its n = 4 run at every corner; rows wells_brownout and brownout of the project's own. Clean-clone CI run of d065bec: wells 313, 296, 144, 347 and 216 mV at tt, ss_cold, ss_hot, ff_cold and ff_hot; settling after the return 15.1, 31.7, 32.8, 12.6 and 12.7 µs. The dip still does not trip at tt and ff (open, design notes 6.2).
   * - R41
     - Phase margin under mismatch has under 3° to spare (52.8° at worst with another seed).
     - medium
     - Row pm_mc of the project's own: five fixed-seed mismatch samples of ``stab`` at ff_hot, at least 50°.
     - Clean-clone CI run of d065bec: pm_mc 53.2° at worst.
   * - R42
     - Overdrive brings the wells near their row (374 mV at 10 µA, tt), and the datasheet states no input range.
     - low
     - None needed in the circuit. The datasheet's section 4.2 states the input range, from ``make overdrive`` (thd deck at 4 and 10 µA, a burst at 2, 4 and 10 µA, at ff_hot and ss_hot).
     - ``make overdrive`` on commit d065bec, OTA3 extracted: wells 386 mV at 10 µA, ff_hot (row 400 mV); THD −35.3 dB at 4 µA and −11.5 dB at 10 µA (ff_hot, n = 4 and 1); recovery 2.12 µs at worst (ss_hot, 10 µA, n = 4).
   * - R43
     - A 1 µs power cycle left the replica's source 512 mV over its well.
     - high
     - Power-off reset from vmid's charge clears hold, vgb and vbn; wider xpds (design notes 12).
     - wells_cycle: 270.2 mV at worst, CI run of 6cf3c3e.
   * - R44
     - README and datasheet claimed bandpass THD under mismatch beyond the ff_hot samples and omitted the lowpass output's clipping at n = 4.
     - medium
     - Narrowed in README section 1 and datasheet sections 2, 4.1, 8.4.
     - Reading both documents.
   * - R45
     - A dip just under the detector's trip point left the n conveyor's tail 565 mV over its well.
     - high
     - vbn falls once vbp is lifted; row wells_trip (design notes 13).
     - wells_trip: 182.0 mV at ss_cold, CI run of f848489.
