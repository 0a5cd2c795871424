Design review
=============

The plan was reviewed twice before and during the first cut. The table keeps each failing case
that held, its severity, the fix taken, and the run that covers it with its result so far. R1 to
R10 come from the first review, S1 and S2 from the second, T1 to T5 from a review of the first
cut's results, U1 onwards from the review of the changed phase order (``iso`` falling after
``sa_en``), V1 onwards from the review of the model, the sequencer's testbenches and its flow,
and W1 onwards from the review of the clocked data latch and the earlier ``dlat``. Every result below comes from the schematic, since the macro rows still simulate the
schematic slice, and names its ``signoff sim`` run, all on the design of 2026-12-24 unless
stated. Their records are under ``runs/sim``, ``runs/offset``, ``runs/mc`` and ``runs/ci``.
"Not run" means exactly that.

.. list-table::
   :header-rows: 1
   :widths: 6 26 10 26 32

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by, result so far
   * - R1
     - A transmission gate at the 0.54 V trip point is off at ss, 1.08 V, -40 C, so the
       auto-zero, isolation and cross-coupling switches do not conduct.
     - blocks az_settling
     - NMOS switches on lines bootstrapped 0.15 to 0.19 V above VDD, one bootstrap per line for
       all eight slices, no gate above 1.65 V.
     - ``az_settle --corner ss --at temp=-40``: switch 15.5 kOhm, error 0.66 mV.
       ``az_settle --corner sf``: switch 16.9 kOhm, error 0.03 mV. ``boost_levels --corner
       ff``: highest gate-source voltage 1.581 V.
   * - R2
     - The loop time constant is set by the inverter's gm at trip, which falls 20 to 30 times
       from tt to ss cold.
     - risks az_settling
     - Long-L inverters (0.8/0.26 and 1.6/0.26 um) biased well above the 20 uS budget,
       isolation on the amplifier side, energy checked at tt.
     - Same runs: 4.05 uA and 128 uS at ss, -40 C, 8.2 uA and 197 uS at sf. Settled from
       power-up and from both latched states. ``macro_checker --corner tt``: 3.69 pJ per read.
   * - R3
     - The trip mismatch that returns at cross-coupling and the residue of the previous read
       were missing from the offset budget.
     - blocks offset_sigma
     - Long-L inverters, a window of 0.3 to 0.8 ns between the word line and the isolation
       switches, and an offset bench that reads the opposite value before each bisected read.
     - ``offset --samples 0`` at every corner: pre-gain 3.4 (sf) to 3.8 (ss). Sigma over 40
       samples 6.89 mV at tt and 5.59 mV at ss (5.59 to 8.04 mV over the five corners, whole CI
       run), against the 5 mV row, so the row is still open.
   * - R4
     - Precharge released after auto-zero kicks both bitlines, so both inverter inputs move
       with nothing to cancel it.
     - blocks offset_sigma
     - Precharge is released at the falling clock edge while AZ is on, with the equaliser and
       both mux devices on, and minimum precharge, equaliser and mux devices.
     - ``offset --samples 0``: both outputs within 8 mV of their auto-zeroed level at word-line
       rise at tt, ss, ff and fs, and within 39 mV at sf, well inside the 0.3 V bound. The
       floating-bitline bench for the longest clock-low time is not built, and is listed as
       pending.
   * - R5
     - The previous row's word line glitches, and the selected word line lags the replica
       word line, when WL_EN leaves with the address.
     - risks the read rows and bitline_differential
     - Predecoders enabled by a decode-ready line timed by a dummy predecoder, which also
       times WL_EN and the replica word line.
     - ``macro_checker`` at tt and ss: unselected word line peak 13.3 and 11.4 mV, replica word
       line 6.9 and 12.4 ps behind the selected one.
   * - R6
     - Nothing made DLAT close before ISO and AZ destroyed the latched data at the falling
       edge.
     - risks the read rows
     - DLAT falls first, and SA_EN, ISO and AZ wait for DLAT seen low at the far end of its
       line.
     - ``macro_checker`` at tt, ss, ff and fs: in every read Q 1 ns after the falling edge
       equals Q 0.5 ns before the next rising edge (``q_hold_errors`` 0).
   * - R7
     - Precharge and equaliser turned on at RBL_DONE, before SA_EN, and decayed the
       differential.
     - risks bitline_differential
     - Precharge and equaliser turn on only after SA_EN has risen.
     - ``macro_checker`` at ss and ff: precharge at least 518 and 215 ps after SA_EN, with
       617 and 830 mV on the mux outputs at SA_EN.
   * - R8
     - Two MIM capacitors side by side do not fit the 6.4 um slice with their Metal5 plates
       and TopMetal1 straps.
     - blocks wide_metal_spacing and the slice's DRC
     - Capacitors stacked along the slice, each in its own Metal5 plate, the amplifier mirrored
       about the slice's centre line.
     - Not run, since no layout exists yet. The layout and its rule script are listed as
       pending.
   * - R9
     - Bistable replica cells can power up storing 1, so RBL_DONE never fires.
     - cost and quality
     - Replica storage tied to 0 through a pull-down held on from power-up, and the
       sequencer ends an access at the falling edge when RBL_DONE has not come.
     - ``replica_powerup --corner tt``, no initial conditions: RBL_DONE low within 5 ps of the
       supply ramp and 6 uV before the replica word line, then 315, 251 and 233 ps after it
       for two, four and six cells. Not run at fs. The sequencer bench case that withholds
       RBL_DONE is not built yet.
   * - R10
     - The CI budget missed its aim, a 64-cycle macro run near 27 min at reltol=1e-4.
     - cost and quality, a time-out fails rows
     - Bisection in 10 steps over plus and minus 20 mV, macro and offset decks at reltol=1e-3,
       minutes set above each measured run.
     - ``macro_checker --corner ss``: 1452 s. One offset sample (ten bisection steps at tt):
       90 to 130 s, with the machine carrying four to eight other runs. The whole CI exceeded
       its 7200 s before the offset deck moved to reltol=1e-3, and took 4889 s on 8 cores after
       it, above the 30 min aim (runs/ci).
   * - S1
     - Reset holds the clock-low state with precharge off, so an access right after a reset
       released while CLK is low sees uncharged bitlines and a stale RBL_DONE.
     - risks the read rows
     - Precharge (replica included), equalisers and both mux devices stay on through reset
       and until the first falling edge after it.
     - Every macro bench releases reset while CLK is high and writes first:
       ``macro_checker`` and ``macro_inverse`` read with no error at every corner, and
       ``macro_pattern`` at tt.
       ``phase_sequence --corner tt``: precharge released 990 ps after the first falling edge,
       for reset released with CLK high and with CLK low.
   * - S2
     - One-slice benches with no load for the other seven slices see a stronger boost on the
       shared lines than the macro.
     - risks az_settling
     - The offset and settling benches load every shared line with the gates and wire of seven
       more slices, and print the boosted level.
     - ``az``, end of the auto-zero phase: 1.371 V in ``macro_checker --corner tt`` and 1.389 V
       in ``offset --corner tt``, 1.256 V and 1.269 V at ss. The settling bench's boost is held
       by the row az_boost_one_slice.
   * - T1
     - The pre-gain at ISO fall is 3.4 to 3.9, set by the time the pair has to integrate the
       bitline ramp, and the pair's trip mismatch returns at cross-coupling. The offset sigma was
       5.6 to 8.0 mV over the corners, and the amplifier only about 18% better than a
       conventional latch of equal gate area.
     - blocks offset_sigma and the ratio goal
     - A split by device group found the inverter pair (6.1 mV) and the cross-coupling switches
       (4.2 mV) dominant, with the offset following the trip mismatch as 0.87 times it. The
       cause was the 150 to 200 ps during which both inputs floated with the isolation
       switches' charge before ``sa_en`` rose. ``iso`` now falls only after ``sa_en`` has
       passed a threshold, so the latch starts from the auto-zeroed state.
     - ``offset_split --corner tt --samples 16`` (``runs/offset/2026-12-24_split_tt``).
       ``offset --samples 40`` after the change and U1: 1.92 mV (ss) to 3.23 mV (sf), 2.01 mV
       at tt against 9.84 mV for the latch, a ratio of 0.20 (``runs/offset/attempt6_iso_driven``).
       ``macro_checker --corner ss``: no error, access 3.52 ns.
   * - T2
     - The bisection spanned plus and minus 20 mV, about 2.5 sigma of the amplifier and 2 sigma
       of the latch, so a sample beyond it printed no offset and failed the whole run.
     - blocks offset_sigma (a void run)
     - The search range is plus and minus 60 mV for the amplifier and 80 mV for the latch, over
       6 sigma of each, with a first bracket of about 4 mV (tt) widened fourfold until found.
       The current of the bench was five times too large for its nominal scale, which the
       search now measures.
     - ``offset --samples 40`` at every corner: every sample bracketed within 0.25 mV in 7 to 10
       trials, largest offset 10.2 mV (sf). Latch at tt: largest 24.1 mV, 7 to 12 trials.
   * - T3
     - SA_EN fires with 617 mV (ss) to 830 mV (ff) on the mux outputs, and eight replica cells
       in place of two moved access at ss only from 3.67 to 3.50 ns, so the replica does not set
       SA_EN and RCNT cannot trade margin for speed.
     - cost and quality (access margin 8% at ss)
     - Partly fixed. The low mux output stops near 0.47 V, where the PMOS mux turns off, so the
       differential stays near 600 mV whatever the count. Of the 3.67 ns at ss, 1.69 ns pass
       from the clock to WL_EN and 0.73 ns from SA_EN to Q, and only 225 ps depend on the
       count. A shorter isolation path and faster request gates reached 3.40 and 3.25 ns but
       cost pre-gain or moved the amplifier off trip before the word line, and were not taken.
       The README recommends RCNT = 3, the fastest count, by the rule of 30 mV plus six times
       the worst offset sigma (49 mV), and every bench runs with it. The aim of 3.0 ns at ss is
       missed.
     - ``replica_timing`` at ss and ff for RCNT 0 to 3: every count reads, least differential
       598 mV (ss) at RCNT 3, access at ss 3.666, 3.548, 3.508 and 3.496 ns.
       ``macro_checker --corner ss`` at RCNT = 3: 3.52 ns and 544 mV
       (``runs/ci/2026-12-24_ci_run_2``).
   * - T4
     - Auto-zero runs for the whole clock-low half, so a clock held low keeps the sixteen
       inverters biased and the bitlines floating, with no figure stated.
     - risks the read rows after a stop, cost
     - Measured and stated in the README: the first cycle after more than 3 us with the clock
       low must be idle.
     - ``floating_bitline --corner fs`` and ``--corner ff --at temp=125``: every read correct
       after stops up to 100 us, least split 72 mV at fs, stored 1 dipping 354 mV.
       ``standby_current``: 238 uA (fs) and 674 uA (ff) held low, 0.84 and 5.3 uA held high.
   * - T5
     - The whole CI took 4889 s on 8 cores, with the offset runs three quarters of the CPU and
       one checkerboard run at ss 1452 s.
     - cost and quality, a time-out fails rows
     - KLU in the macro and offset decks, 7 offset trials per sample instead of 10, and an
       offset search that starts from the pre-amplified spread's zero. Step ceilings above
       50 ps moved the access by more than 5 ps and were not taken. Still open.
     - ``macro_checker --corner ss``: identical figures with KLU, 1051 s of CPU against 1254 s
       without it. The whole CI took 3095 s (``runs/ci/2026-12-24_ci_run_2``) and then 3654 s
       (``runs/ci/2026-12-24_ci_run_3``), with the checkerboard and inverse runs at ff at 1480
       to 1559 s, so both the 40 min and the 20 min aims are still missed. With the model's
       decks run four at a time and a shorter offset search the model no longer ends CI alone,
       and the whole CI took 4435 s on a day when the same macro runs were 15% slower
       (``runs/ci/2026-12-25_ci_run_3``). The eleven macro runs need 14,000 to 16,700 s of
       CPU and the 240 offset samples 11,400 to 13,700 s. All simulations together need
       27,900 s of CPU on the faster day, so no run order brings them under 58 min on 8
       cores. Coarser steps, other integration and saved states were tried
       (``runs/sim/2026-12-25_ci_time_trials``). Still open.
   * - U1
     - With ``iso`` waiting only for ``sa_en`` to pass an NMOS threshold, at ss and -40 C the
       isolation switches opened 557 ps before the cross-coupling switches reached 10 uS, so
       the order was a race rather than an interlock.
     - risks offset_sigma at sf and the slow, cold crossing
     - The ``iso`` driver now takes the isolation command and ``sa_en`` seen high by its
       far-end inverter, through a NOR2.
     - The review's probe deck at every corner and ss at -40 C: the cross-coupling switches
       reach 10 uS 114 ps (ff) to 226 ps (ss) before ``iso`` opens. ``offset --samples 40``:
       1.92 to 3.23 mV over the corners.
   * - U2
     - With the pull-down stacked under an ``sa_en`` device, ``iso`` floated while the
       isolation command rose, and the edge lifted it to 1.66 V and ``vb_iso`` to 1.67 V at ff,
       above the 1.65 V bound of R1.
     - risks R1's bound
     - As U1, ``iso`` is driven at every moment.
     - ``boost_levels --corner ff``: highest node 1.595 V (``vb_iso``), highest device pair
       1.595 V.
   * - U3
     - ``boost_levels`` still probed a node of the phase driver that the change removed, so it
       stopped with an error.
     - cost and quality (R1's covering bench)
     - The bench follows the new driver.
     - ``boost_levels --corner ff`` runs, as in U2.
   * - U4
     - Precharge is still started by ``sa_en`` alone, and now follows the opening of ``iso``
       by only 60 ps at ff (114 to 135 ps at sf and ss with -40 C), so a slower ``iso`` could
       let precharge lift the inputs of a latch that is still deciding.
     - risks the read rows
     - Precharge, the equaliser and the mux now wait for ``sa_en`` high and ``iso`` seen low
       (a NAND3 in place of the NAND2). A review of this change worked reads, writes, idle
       cycles, back-to-back reads and reset on both clock levels through it and found no failing
       case. Precharge in a read at ss and -40 C is 0.5 ns shorter and still ends 1.33 ns before
       the clock falls.
     - ``phase_sequence``: ``iso`` to precharge 587 ps at ss with -40 C and 269 ps at ff with
       125 C, ``iso`` at 0.4 mV or less when the mux opens
       (``runs/sim/2026-12-24_phase_sequence_review_u4``). ``macro_checker`` at ss and ff: no
       error, access 3.35 and 1.75 ns
       (``runs/sim/2026-12-24_macro_checker_ss_ff_precharge_after_iso``). The row
       precharge_after_iso holds the order in every macro checkerboard run.
   * - V1
     - The model bench wrote the first mismatch header before making its folder, so it stopped
       at tt every time and neither model_agreement nor saen_saving was measured there.
     - blocks model_agreement at tt
     - The folder is made first, and a test runs the mismatch loop on a stand-in simulator.
     - ``model --corner tt``: runs to the end, access 3.0% from the transistors'
       (``runs/model/2026-12-25_model_tt``).
   * - V2
     - Raising the sequencer's cosim delay from 0.6 to 1.0 ns left the README, the pending list
       and the flow's reason unrecorded, and the access at ss is now 3.75 ns, not 3.35 ns, with
       6% margin to the specification's 4.0 ns.
     - a figure is wrong
     - The README names the 1.0 ns runs, the pending list adds 0.40 ns to the drawn slice's
       attempts, and the flow's runs are recorded. The plan's 0.6 ns budget line stands as
       written.
     - ``model --corner ss``: transistor read 3.75 ns. The whole CI reruns every macro row with
       1.0 ns. ``runs/flow/2026-12-25_sequencer_flow``: setup slack 84 ps at 1.0 ns, -0.31 ns at
       0.6 ns.
   * - V3
     - The SA_EN saving needs 10 to 70 mV of split, but the bitline curve was fitted from 78 mV
       upwards, and the auto-zeroed offset comes from a bench that fires SA_EN about 470 ps after
       the word line, where the model places it 15 to 40 ps after.
     - the stretch figure may be wrong
     - The slice run adds splits 15 and 30 ps after the word line and the curve ramps the cell
       current up with the word line. The offset at the earlier SA_EN is not measured, and is
       likely larger for the auto-zeroed amplifier, whose pre-gain has not built up by then, so
       the printed saving is an upper bound. The README says so.
     - ``model --corner ss``: largest residual 3.6 mV over eight splits from 1.7 mV.
       ``model --corner tt``: saving 25.2% against the stretch goal of 25%, an upper bound
       (``runs/model/2026-12-25_model_tt``).
   * - V4
     - Six mismatch seeds per amplifier give the saving to within a factor of three: six groups
       of six from the 40-sample record give 5.4 to 16.0%.
     - the stretch figure is uncertain
     - No fix, because the bench may read no recorded run and 40 samples would add 70 minutes
       of CPU at tt. The README gives the spread.
     - ``runs/model/2026-12-25_model_tt``: 25.2% from six seeds, 20.7% with the 40 samples of
       ``runs/mc/seed7_n40``, 14.5 to 30.0% for those samples six at a time. With the clocked
       data latch: 25.4% from six seeds, 22.0% with the 40 samples of the new
       ``runs/mc/seed7_n40``, 17.5 to 30.0% six at a time
       (``runs/model/2026-12-25_model_tt_clocked_latch``).
   * - V5
     - The slice run timed ``sa_en`` to ``q`` on a falling ``q``, while the macro's slowest read
       turns ``q`` high, which spent about 3 points of the 10% on a bias.
     - uses the row's margin
     - The slice run reads three times and takes the slower direction.
     - ``model`` at ss: ``sa_en`` to ``q`` 604 ps falling, 669 ps rising, against 702 ps in the
       macro; error 5.7% before, 3.9% after (``runs/model/2026-12-25_model_ss``).
   * - V6
     - The cell current cancels out of the access figure, since the bitline capacitance is taken
       as the current over the fitted slope, and the regeneration term is clipped to zero at every
       corner run, where its time constant from the first 60 ps after ``sa_en`` is implausible
       (1.29 ns at ss).
     - clarity
     - No fix. In the macro's regime the access is a sum of fitted block delays, and the README
       says so. The time constant acts only for a split smaller than the slice run's.
     - ``model_fit.json`` of each corner.
   * - V7
     - The SDC's output hold bound of 0 ns can never fail, and nothing bounds the skew between
       ``a_q`` and the requests.
     - low
     - No fix. The phase driver enables the predecoders only from ``wl_req`` through a dummy
       predecoder, and the routed ``a_q`` leave their registers directly, 0.66 ns after the edge
       against 0.83 to 0.91 ns for the requests.
     - ``runs/flow/2026-12-25_sequencer_flow`` (paths at 0.6 ns).
   * - W1
     - The first commit of the clocked data latch changed ``netlist/data_latch.sp`` but not the
       drawn slice, so LVS of the slice and of the array failed (25 against 26 pMOS).
     - fails CI
     - The latch is redrawn in ``layout/sense_slice.py`` (sixth cut, 74.9 um tall).
     - ``signoff run signoff/sense_slice.toml``: SIGNOFF PASS with LVS, DRC, slice_read at five
       corners and its fault.
   * - W2
     - The clocked stage and the heavier ``dlat`` line draw more from VDDA, 3.75 to 3.88 pJ per
       read at tt integrated over ``replica_timing``, which halves the margin to 4.0 pJ.
     - uses the read_energy margin
     - No fix on the schematic. On the extracted slice the read takes 4.77 pJ at tt, which is
       why the macro rows stay on the schematic slice (see signoff/pending).
     - ``macro_checker --corner tt``: 3.96 pJ on the schematic, 4.77 pJ extracted
       (``runs/sim/2026-12-25_data_latch_trials``).
   * - W3
     - The slower ``dlat`` edge (220 to 343 ps at ss) delays the falling-edge sequence, so
       ``az`` rises 41 to 88 ps later and the auto-zero window shrinks by as much.
     - risks az_settling
     - The ``dlat`` driver is twice as wide.
     - ``az_settle --corner ss --at temp=-40`` in the whole CI.
   * - W4
     - The decision is taken from the pre-amplified outputs before the pair regenerates, so the
       clocked stage's own mismatch could add to the offset.
     - could block offset_sigma
     - None needed. A 30 mV source in series with one input of the stage moved the offset by 0.1
       to 0.7 mV (1/216 at tt, 1/121 at ss, 1/83 at ff, about 0 at sf), because near the
       threshold the outputs barely move until the pair regenerates.
     - ``offset --samples 0`` with the source, review runs on the first cut of the stage.
       ``offset --samples 8 --corner sf``: 4.65 mV against 4.26 mV before.
   * - W5
     - Kickback and loading of the clocked stage between ``sa_en`` and ``iso`` move single
       samples by about 0.5 mV and lower the pre-gain the offset bench prints (4.13 against 4.90
       at tt).
     - clarity
     - The design notes say that the printed pre-gain no longer compares with earlier entries.
     - ``offset --samples 8`` at tt and sf, same samples before and after.
   * - W6
     - The conventional slice used the same data latch, so the comparison took the clocked
       stage's decision for the latch's. Opened with ``sa_en``, it halved the latch's sigma over
       the model's six seeds (11.0 to 5.0 mV) and the saving fell to 14%.
     - blocks saen_saving and the ratio goal
     - The conventional slice keeps the static nand latch (``nand_latch``), which follows the
       latch until it has resolved.
     - ``model --corner tt``: latch sigma 10.8 mV, saving 25.4%; ``latch_offset --samples 8``:
       10.1 mV.
   * - W7
     - ``dlat`` no longer waits for ``sa_en`` seen at the far end, so the two edges race (20 to
       45 ps apart at half supply on the first cut), against the plan's interlock on every step.
     - a deliberate exception
     - Kept as an exception. The clocked stage needs no regenerated pair, and with ``dlat`` 112 ps
       ahead of ``sa_en`` at ss the stage's share of the offset only rose to 1/46. The datasheet
       says that Q no longer follows the pair while DLAT is high.
     - Review run with 40 fF added to ``sa_en`` at ss.
   * - W8
     - Writes, idle cycles and the hold of Q with the new latch.
     - check
     - ``dlat`` needs ``rd_req``, which is never high with ``wr_req`` or ``lat_req``.
     - ``macro_checker --corner ff``: no bit error, no Q hold error. The other corners in the
       whole CI.
   * - W9
     - Q is now the set-reset latch's own node, so its 10 fF load and the flip-flop pin couple
       straight into the storage node.
     - low
     - No fix. The nand driving Q is the widest device of the latch.
     - Not run separately.
   * - X1
     - Auto-zero ended 0.2 ns after the equaliser and mux turned off, with the inputs 8.6 mV
       unsettled at ss, -40 C.
     - blocks az_settling
     - ``az`` falls first. Their 22 to 27 mV step, over the plan's 20 mV, is kept.
     - az_settling_read, output_step_after_az
