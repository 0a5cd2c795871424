Design notes
============

Each entry is a failure met while the first cut was built, with its cause and the fix. Every figure
comes from a schematic simulation run with ``signoff sim`` at the corner named. The runs behind
the entries from "Replica detector too slow" to "XSPICE forces trtol to 1" were not recorded. The
later entries name their records under ``runs/``.

Replica detector too slow
-------------------------
A plain 0.2/1.2 um inverter on the replica bitline took 209 ps from the replica word line to
``rbl_done`` at tt with four cells. A chain skewed for the rising edge (0.15/2.0, then 1.0/0.3,
then 0.3/2.0 um) brought it to 166 ps.

Bitline budget off by three
---------------------------
The access device reads 31 uA at ss, 125 C, not the 10 uA assumed in the plan's bitline budget,
so the bitline slews at 1.43 mV/ps instead of 0.5 to 0.7 mV/ps. With six replica cells the data
bitline split 0.15 ns after ``rbl_done`` is 446 mV at ss (237 mV on ``bl_mx``), above the planned
100 to 250 mV. No row fails from it. The replica count of two cells is used, which lengthens the
pre-amplification window (see the offset note below) at the cost of a larger swing.

Pre-amplification window too short for the offset row
------------------------------------------------------
With six replica cells only about 0.3 ns passes between the word line and the opening of the
isolation switches. The inverters reach a pre-gain of 2.5 (tt) and 1.35 (ss) referred to the
bitline, so the trip mismatch that returns at cross-coupling gave an offset sigma of 7.1 mV (tt)
and 7.4 mV (ss) over eight samples of a bench with ideal phase lines. A window 0.3 ns longer
gave 3.5 mV. The benches therefore run with two replica cells (``RCNT`` = 0).

Data latch kickback remembered the last read
--------------------------------------------
A stacked-NMOS set/reset latch loaded the amplifier outputs differently after a 1 and after a 0,
which gave a 2.2 mV offset whose sign followed the previous datum. Gating each amplifier output
with ``dlat`` in a NAND2 ahead of an SR latch cut it to 1.0 mV.

Isolation switch too wide
-------------------------
A 0.8 um isolation switch dumped enough channel charge to drop both inverter inputs by 70 mV when
``iso`` fell, which pushed the outputs to 0.9 V and slowed regeneration. The isolation and
cross-coupling switches are both 0.40 um, so the cross switch takes back the charge the
isolation switch leaves on the floating inputs.

Boost only 0.12 V
-----------------
The bootstrap's precharge PMOS had its gate lifted from the boosted rail itself, so the rail
dipped about 0.1 V before the step. An NMOS follower from ``vdd`` now charges that gate.

Boosted rail over 1.65 V at ff
------------------------------
Pull-up PMOS channel charge was released onto a boosted rail when the pull-ups turned off before
the boost was removed (1.79 V at ff, 1.32 V, -40 C). ``sa_en`` now rises through a fast path
from ``vdd`` that is cut off before the boost, and the boost reaches the line through a second
path that is open only while ``sa_en`` is high. The ``iso`` rail outran its line (1.677 V at ff
with wcs capacitors) until the bottom-plate driver was slowed.

Auto-zero switch resistance
---------------------------
An earlier phase driver boosted ``az`` by only 0.12 V, so the 0.3 um auto-zero switch was
28 kOhm at ss, -40 C and the settling error was 6.9 mV. With the boost at about 0.24 V and a
0.40 um switch it is 8.8 kOhm and the error 0.50 mV.

Loop-gain bench read a false phase margin
-----------------------------------------
A Middlebrook voltage injection at the auto-zero point gave 19 degrees, because the inverter's
gate-drain capacitance forms a passive path across the break and the loop gain showed a plateau
near -0.87. A transient step showed no ringing. The loop is now opened at the inverter gate,
biased at trip and terminated by a replica gate, which gives 94 to 101 degrees.

Macro operating point did not converge
--------------------------------------
The full macro (about 3,000 devices, the cosim sequencer and 264 initial conditions) failed its
operating point after gmin and source stepping and a transient ramp, which took ten minutes. The
macro benches start from the initial conditions with ``uic`` instead. The supplies are at their
corner values from the first step, and the reset interval settles every other node before the
first access.

XSPICE forces trtol to 1
------------------------
With the cosim bridges present ngspice lowers ``trtol`` to 1, which made a 95 ns macro run take
12.5 minutes at tt. ``set xtrtol=7`` restores the usual truncation-error tolerance, and the macro
decks run at ``reltol=1e-3`` with a 50 ps step ceiling. Against ``reltol=1e-4`` and 20 ps, access
time moved by under 0.03 ns and read energy by under 0.3%, and the run took 214 s instead of 750 s.

Unselected replica cells stopped the detector at ff
---------------------------------------------------
The replica cells outside the count had their access gates low and their storage tied high. Once
``rbl`` fell a threshold below ``vdd`` their access devices began to conduct from the storage
node and held ``rbl`` above the detector's trip at ff, 1.32 V, -40 C, so ``rbl_done`` never rose
(no record kept). Every
replica cell now stores 0 through a pull-down whose gate is tied to ``vdd``, and the cells
outside the count keep their gates at ``vss``, and the offset bench now reaches ``iso`` at ff
(``runs/sim/2026-12-24_offset_ff_reltol1e-3``).

Phase driver energy
-------------------
The first phase driver took 2.5 pJ of the 5.1 pJ read at tt (runs not recorded). Its bootstraps and line drivers had
been sized against line loads about a third heavier than the slices present, and ``az``, ``iso``
and ``sa_en`` each had a second fast path beside the main driver. The drivers were resized to the
measured loads and the fast paths removed, and ``sa_en`` is now armed by the isolation command and
gated by the far end of ``iso``. The phase driver's read cycle fell to 1.14 pJ
(``runs/sim/2026-12-24_phase_sequence_tt``) and the macro's read to 3.69 pJ
(``runs/sim/2026-12-24_macro_checker_tt``), at the cost of ``rbl_done`` to ``sa_en`` growing from
150 ps to 315 ps, which moved the access time at ss to 3.67 ns
(``runs/sim/2026-12-24_macro_checker_ss``).

Offset bench operating point at sf
----------------------------------
At sf, 1.08 V, -40 C the operating point of the one-slice offset bench ended in nan values after
gmin and source stepping, while the bench without its replica or without its slice converged.
Giving every cell of both columns an initial state did not help
(``runs/sim/2026-12-24_offset_sf_no_noopiter``). Starting directly with gmin stepping
(``noopiter``) converges (``runs/sim/2026-12-24_offset_sf``), and every corner of the whole CI run
converged with it.

CI over its time limit
----------------------
The first whole CI run did not finish within its 7200 s. The offset rows take 240 offset runs
(40 samples at five corners and 40 latch samples), each of ten transient bisection steps, and at
``reltol=1e-4`` one run took 160 s on a quiet machine and up to 275 s with eight runs side by
side. The offset deck now sets ``reltol=1e-3``, which moved the nominal offset at tt from 1.42 to
1.45 mV and the pre-gain from 3.71 to 3.73, and took 94 s instead of 157 s on the same machine
(``runs/sim/2026-12-24_offset_tt_reltol1e-4`` and ``_reltol1e-3``). The whole CI then took
4889 s (``runs/ci/2026-12-24_ci_run``).

Offset sigma above 5 mV
-----------------------
With the first phase driver and two replica cells, eight samples gave an offset sigma of 3.6 to
4.3 mV at ss, ff and fs and 6.6 mV at sf (``runs/offset/attempt2_first_phase_driver``). After the
phase driver was resized and the replica cells were tied to 0, 40 samples gave 5.6 mV at ss,
6.9 mV at tt and sf, 7.2 mV at fs and 8.0 mV at ff (``runs/ci/2026-12-24_ci_run``), although the
pre-gain rose from 2.7 to 3.7.

The kit's mismatch was then switched on for one device group of the slice at a time
(``offset_split``, 16 samples at tt, ``runs/offset/2026-12-24_split_tt``). The sigma was 6.11 mV
for the inverter pair, 4.22 mV for the cross-coupling switches, 2.85 mV for the isolation
switches, 1.54 mV for the auto-zero switches with their dummies, and 0.16 mV or less for the
capacitors and for precharge, equaliser and mux. Everything else, which includes the mismatch of
the columns, replica and phase driver that stays on in every group, gave 0.42 mV. Their root sum
of squares is 8.1 mV against 6.75 mV for the whole slice over the same seeds, so the groups
partly cancel. Over the inverter pair's samples the offset followed the trip mismatch left at
the end of auto-zero as 0.87 times it (correlation 0.995), about twice the 0.45 that charge
sharing at cross-coupling alone predicts for a pre-gain of 3.7.

The cause was the order of the last two phases. The resized driver raised ``sa_en`` only once the
far end of ``iso`` had fallen, so for 150 to 200 ps both inverter inputs floated with the
isolation switches' channel charge on them. That charge dropped both inputs by 27 mV, the pair
amplified it as a common-mode step, and both outputs stood about 150 mV above trip when the
cross-coupling switches closed. The latch then started far from trip, where the stored
correction no longer holds and each inverter's own mismatch decides. ``iso`` now falls only
once ``sa_en`` has passed a threshold, so the latch starts from the auto-zeroed, pre-amplified
state with the capacitors still on its inputs, and the channel charges of the two switch pairs
meet at the same moment. Over the same five samples of the inverter pair alone the offset fell
from between -8.1 and 16.8 mV to between -1.4 and 0.1 mV
(``runs/offset/2026-12-24_phase_order_experiment``).
After the change 40 samples give 2.81 mV at tt, 2.65 mV at ss, 2.95 mV at ff, 3.96 mV at sf and
2.70 mV at fs, and the conventional latch 9.84 mV at tt, a ratio of 0.29
(``runs/offset/attempt5_phase_order``). The checkerboard read at ss still has no error, and its
access fell from 3.67 to 3.57 ns because ``sa_en`` no longer waits for ``iso``
(``runs/sim/2026-12-24_macro_checker_ss_phase_order``).

A review of that change found that at ss with -40 C the isolation switches still opened about
0.5 ns before the cross-coupling switches conducted, because the stacked pull-down let ``iso``
fall once ``sa_en`` passed an NMOS threshold, far below the gate voltage the switches need, and
that ``iso`` floated meanwhile and was lifted to 1.66 V at ff. The ``iso`` driver now takes the
isolation command and ``sa_en`` seen high by its far-end inverter through a NOR2, so ``iso`` is
always driven and opens 114 to 226 ps after the cross-coupling switches reach 10 uS at every
corner (``runs/sim/2026-12-24_order_probe_iso_driven``). Over 40 samples the offset is then
2.01 mV at tt, 1.92 mV at ss, 2.16 mV at ff, 3.23 mV at sf and 2.05 mV at fs
(``runs/offset/attempt6_iso_driven``), the access at ss 3.52 ns
(``runs/sim/2026-12-24_macro_checker_ss_iso_driven``), and the highest boosted node at ff
1.595 V (``runs/sim/2026-12-24_boost_levels_ff_iso_driven``).

Offset bench current five times its scale
-----------------------------------------
The bench current that stands in for the cell was sized at 0.15 uA per mV of span, which gave
about five times the intended split at level 1 at tt, so the bisection spent its first steps far
outside the amplifier's spread. It is now 0.03 uA per mV, and the search measures the true scale
from its first two trials and starts from a bracket of about 4 mV, widened fourfold until it
holds the threshold. A sample takes 7 trials on average instead of 10, with results within
0.12 mV of the longer search (``runs/sim/2026-12-24_offset_search_tt``).

Drawn slice loads its own amplifier
-----------------------------------
The first drawn slice passes DRC, LVS and slice_read at every corner, but its extraction put
3.4 fF between each inverter's input and its own output, where the schematic estimate had 0.6 fF
to ground. With the inverter's gain near 26 this Miller capacitance cut the pre-gain at tt from
4.5 to 1.46. The outputs also couple unequally to switching lines (1.65 fF from ``sa_out`` to
``sa_en``, 2.49 fF from ``sa_outb`` to ``dlat``) and 3.1 fF each to the data latch's inner nodes,
which gave an offset of 8.5 mV without mismatch against 0.48 mV for the schematic
(``runs/sim/2026-12-24_offset_tt_extracted_slice``). The extraction is therefore not yet used by
the macro. A second cut put each inverter's input away from its own output (0.26 and 0.37 fF)
and gave both outputs the same neighbours, which raised the pre-gain only to 1.81 and left an
offset of -2.5 mV without mismatch and a sigma of 6.6 mV over eight samples at tt
(``runs/sim/2026-12-24_offset_tt_extracted_slice_tracks`` and ``_mc8``). Each output still
carries about 11 fF over its 31 um run to the data latch, against the 1.4 fF that the schematic
estimates, so the schematic's offset figures hold only for a slice drawn with far shorter output
wires or with a buffer between the amplifier and the data latch.

Phase-driver benches without an operating point at ss and -40 C
----------------------------------------------------------------
At ss, 1.08 V and -40 C ``phase_sequence`` and ``boost_levels`` stopped at the operating point:
gmin stepping, source stepping and the transient start all failed with the default sparse
solver, so the phase driver's order and boost levels were unchecked there. Both decks now use
KLU, as the macro and offset decks already did, and both run at that crossing. The order holds
(``az`` falls 255 ps before ``wl_en`` rises, ``sa_en`` rises 370 ps after ``rbl_done`` and 406 ps
before ``iso`` falls, precharge returns 486 ps after ``sa_en``), and the boosted lines peak at
1.36 V, with 172 mV of boost on ``az``
(``runs/sim/2026-12-24_crossings_ss_cold_klu``, schematic, RCNT = 3). ``replica_delay`` and
``column_read`` also ran at the four crossings without a flipped cell, with a least bitline
differential of 462 mV at ss and -40 C (``runs/sim/2026-12-24_crossings_replica_column``).

Third cut of the drawn slice kept none of its trials
----------------------------------------------------
With the replica at ``RCNT`` = 3 the extraction of the second cut gives at tt a pre-gain of 2.31, an offset of -1.0 mV without mismatch
and a sigma of 2.5 mV over eight samples with seed 1
(``runs/sim/2026-12-24_offset_tt_extracted_slice_macro``); the figures of the entry above were
taken with the replica at ``RCNT`` = 0. Trials for a third cut moved the data latch's input
devices into the amplifier's wells, beside the inverter pair. The best of them shortened each
output run from 30.7 to 18.1 um and cut its wiring from 10.9 to 7.8 fF, but raised the pre-gain
only to 2.61 and moved the offset without mismatch to -7.5 mV
(``runs/sim/2026-12-24_offset_tt_extracted_slice_third_cut``, extracted). Two causes:

- With one device to a row on the 6.4 um pitch, each input and output trunk runs over every row
  from the auto-zero switches to the inverter pmos, about 15 um. A latch row placed beside the
  pair lies on that run, so the inputs gained what the outputs lost (8.6 and 9.0 fF against 7.6
  and 8.0 fF). The sensitivity runs of the same record, on the schematic without wiring, give a
  pre-gain of 5.74, 3.04 with 8 fF more on each output, 3.80 with 8 fF more on each input and
  4.98 with 0.3 fF from each input to its own output. A pre-gain of 3.5 thus needs about 3 fF or
  less on each output and each input, far below what this row plan leaves.
- ``az`` and ``azb`` run on the two tracks between the outputs, ``az`` beside ``sa_out`` alone and
  ``azb`` beside ``sa_outb`` alone (1.03 and 1.12 fF), so the end of auto-zero pushes the outputs
  apart: 0.475 V against 0.525 V at that edge in the nominal run of the second cut. Swapping the
  two tracks moved the offset from -7.5 to -19.3 mV, so this alone is worth about 6 mV either way,
  and the second cut's small offset is a cancellation of such terms rather than a balance.

Removing the Vss shields beside the inputs raised the pre-gain a little (2.65) but doubled the
coupling from each input to its own output and gave -16.3 mV. No trial met the pre-gain of 3.5,
so the second cut stays. Not tried yet: the inverter and its switches two to a row, whose metal2
stubs the script's one-row plan cannot keep apart at this pitch, and ``az`` and ``azb`` each on a
mirrored pair of tracks that both outputs see alike, for which the isolation line needs tracks 2
and 11, now held by the capacitor islands' trunks.

Extracted slice slows the macro's read
--------------------------------------
With the second cut's extraction in place of the schematic slice, the checkerboard bench read
without error at ss and ff, but the access at ss was 4.80 ns, above the specification's 4.0 ns,
against 3.52 ns with the schematic slice. The clock to ``sa_en`` took 2.79 to 2.86 ns, close to
the 2.76 ns of the schematic (``replica_timing`` at ss with RCNT = 3, before the change of phase
order), while ``sa_en`` to the last Q edge grew to 1.6 to 1.9 ns from 0.73 ns. The amplifier outputs carry about
11 fF of wiring each and ``q`` 10.8 fF in each slice, and the ``az``, ``azb``, ``iso`` and
``dlat`` lines 6.7 to 8.4 fF a slice, with 2.6 fF between ``az`` and ``iso`` alone, where the
macro netlist estimates 1.28 fF a slice for each control line. ``az`` then reached only 1.06 V at
ss instead of its boosted 1.26 V, the least bitline differential fell from 544 to 294 mV, and each
run took about 27 minutes of CPU (``runs/sim/2026-12-24_macro_checker_ss_ff_extracted_slice``).
The benches had been moved to the extraction's flat names for the data latch's inner nets
(``xdl_q_int``), which the schematic does not have, so they went back with the schematic slice.
The macro configuration keeps the schematic slice until a cut of the layout with short output and
``q`` trunks, and control rails that do not run beside each other, and a phase driver sized for
the extracted lines, read within 4.0 ns.

Fourth cut of the drawn slice still misses access at ss
-------------------------------------------------------
The fourth cut keeps one device pair to a row but gathers the amplifier around its trunks. The
isolation, auto-zero dummy and auto-zero rows lie above the inverter nMOS, the two cross-coupling
switches share one row, the inverter pMOS follows across the well edge without tie rows between,
and the data latch's input pMOS and nMOS come next. Both top-plate islands sit in the gap between
the capacitors, one on each side of the isolation row, so each top-plate trunk is 1.1 um long. The
az rail lies midway between the islands and iso has one rail on each side of it, so that their
edges reach both islands alike. The output driver sits at the foot of the slice beside the q port,
and the slice is now 82.3 um tall. The Vss shields between each inverter's input and output stay,
because without them the pre-gain rose only to 3.89 while the offset without mismatch grew from
-2.3 to -4.1 mV.

.. list-table:: Wiring per slice from the extraction, in fF, and offset bench at tt
   :header-rows: 1

   * - Figure
     - Second cut
     - Fourth cut
   * - ``in1``, ``in2``
     - 7.6, 8.0
     - 5.1, 5.3
   * - ``top1``, ``top2``
     - 3.4, 4.5
     - 2.2, 2.3
   * - ``sa_out``, ``sa_outb``
     - 10.9, 11.2
     - 5.4, 5.3
   * - ``q``
     - 10.8
     - 1.2
   * - ``az``, ``azb``, ``iso``
     - 7.9, 6.7, 7.1
     - 3.1, 2.4, 4.5
   * - ``dlat``
     - 8.4
     - 5.2
   * - ``rst_n``, ``set_n``
     - 8.6, 8.5
     - 8.4, 8.4
   * - pre_gain
     - 2.31
     - 3.72
   * - offset without mismatch
     - -1.0 mV
     - -2.3 mV

With this extraction in the macro the checkerboard read at ss had no bit error and ``az`` reached
1.18 V instead of 1.06 V, but the access was 4.34 ns against the specification's 4.0 ns. The
clock to ``sa_en`` took 2.73 to 2.78 ns, and ``sa_en`` to the last Q edge 1.35 to 1.56 ns against
0.73 ns on the schematic. The variant without shields, with 1 fF less on each output, read in the
same time (4.33 ns), so the amplifier outputs no longer set most of that delay. The data latch's
own wiring is what the cut left unchanged: ``rst_n`` and ``set_n`` run 18.6 um from the input
pMOS to the set-reset nands, 1.26 fF of their load is to ``dlat``, and ``qb_int`` and ``q_int``
carry 6.0 and 4.4 fF, all on devices 0.3 to 0.4 um wide. The figures are from
``runs/sim/2026-12-24_macro_checker_ss_extracted_slice_attempt2`` (extracted slice, RCNT = 3).
The macro keeps the schematic slice until a cut with the set-reset nands beside the latch's input
gates reads within 4.0 ns.

Fifth cut of the drawn slice gathers the data latch
---------------------------------------------------
The fifth cut keeps the fourth cut's amplifier and redraws the data latch below it. The four
input pMOS of the set and reset nands share one row under the amplifier's pMOS, and their four
nMOS share the first row below the well edge, so the amplifier's outputs still end 15.6 um from
the amplifier. The set-reset pair follows with its four pMOS in the next row of the upper well
and its four nMOS in the next row of the lower one. In these two rows ``q_int`` has to run on the
track left of ``qb_int``, so that the two inner gates reach their tracks without crossing, and
the inner nMOS bring their vss contact one stub pitch lower. The output driver comes last, its
pMOS in a well of its own at the foot of the slice, and the slice is now 68.9 um tall.

.. list-table:: Wiring per slice from the extraction, in fF
   :header-rows: 1

   * - Net
     - Fourth cut
     - Fifth cut
   * - ``rst_n``, ``set_n``
     - 8.4, 8.4
     - 3.4, 3.4
   * - ``qb_int``, ``q_int``
     - 6.0, 4.4
     - 4.7, 4.4
   * - ``dlat``
     - 5.2
     - 6.0
   * - ``q``
     - 1.2
     - 1.8
   * - ``sa_out``, ``sa_outb``
     - 5.4, 5.3
     - 5.5, 5.4
   * - pre_gain, offset at tt without mismatch
     - 3.72, -2.3 mV
     - 3.65, -2.6 mV

With this extraction in the macro the checkerboard read at ss had no bit error and an access of
4.09 ns, against 4.34 ns for the fourth cut and the specification's 4.0 ns. ``sa_en`` to the last
Q edge took 1.08 ns in a read of 0 and 1.31 ns in a read of 1, against 1.35 and 1.55 ns, and
``rst_n`` or ``set_n`` fell 281 ps after ``dlat`` instead of 413 ps. A trial that gave ``dlat`` a
rail at each latch row, joined on Metal5 over the vss track, took ``dlat`` from 6.0 to 4.1 fF and
its coupling to each nand from 0.95 to 0.34 fF. ``dlat`` then rose 34 ps earlier and the reads of
0 gained another 102 ps, but the access grew to 4.10 ns, so the trial was reverted.

The reads of 1 are held back by the amplifier as much as by the latch wiring. Their outputs are
0.30 V apart at ``sa_en`` against 0.42 V in the reads of 0, and 600 ps later the lower output is
still at 0.66 V. When ``dlat`` rises the nand on the losing side sags (``rst_n`` to 0.94 V), which
weakens the pull-down of ``qb_int``, so ``qb_int`` falls 272 ps after ``q_int`` rises. In the
trial ``dlat`` came earlier and the sag went to 0.76 V, which is why its reads of 1 did not gain.
Capacitors deleted from the extraction, as bounds rather than layouts, gain on the slowest read of
slice_read at ss 96 ps without the 1.38 fF between ``q_int`` and ``qb_int`` and 480 ps without any
wiring on the latch nets. The two cross-coupled nodes are neighbours because both halves of the
pair share one row. A trial with ``qb_int`` on track 9 cut that coupling to 0.58 fF but put 1.08 fF
onto ``set_n`` and gained 12 ps, so it was not kept. The figures are from
``runs/sim/2026-12-24_macro_checker_ss_extracted_slice_attempt4`` (extracted slice, RCNT = 3).
The macro keeps the schematic slice.

Block benches loaded the bitlines with grounded capacitors
----------------------------------------------------------
``replica_delay`` and ``column_read`` typed out the precharge, equaliser, mux and coupling
capacitor devices of every column and tied the far plate of each capacitor to ground. They now
instance the eight ``sense_slice`` blocks, with ``az`` falling after the precharge release and
``iso`` held on, and ``replica_delay`` loads ``rbl_done`` with the phase driver's own done latch
and isolation gates and drives each replica word line through ``phase_rwl_driver``. In a read
the capacitor ends on the floating amplifier input, so a bitline sees it in series with that
input rather than the full 20 fF, and the data bitlines move faster than before. The replica
delay moved by 2 ps through the heavier ``rbl_done`` load.

.. list-table::
   :header-rows: 1

   * - Figure at tt
     - Before
     - After
   * - ``rbl_delay_rcnt0_ps``
     - 316.5
     - 318.4
   * - ``bl_diff_at_done_rcnt0_mv``
     - 810
     - 977
   * - ``mux_diff_done_150ps_rcnt0_mv``
     - 503
     - 590
   * - ``bl_slew_read0_mv_per_ps``
     - 2.94
     - 3.36
   * - ``bl_diff_read0_mv``
     - 746
     - 910
   * - ``cell_read_ua``, ``wl_delay_ps``
     - 60.0, 114.5
     - 60.0, 114.5

The runs are ``runs/sim/2026-12-24_replica_delay_tt_before`` and ``_after``, and
``runs/sim/2026-12-24_column_read_tt_before`` and ``_after``. The replica column still ends its
copy of the coupling capacitor at ground, so it sees a heavier load than the data columns it times.

Replica count barely moved sa_en
--------------------------------
The ``replica_timing`` bench reads four words through the whole macro after reset, with the
array started in the checkerboard, and splits the slowest of the three reads that toggle every
bit of ``q``. It takes the count as ``--at rcnt=N``. With two to eight cells at ss the access
time moved only from 3.67 to 3.50 ns, and ``bl_mx`` minus ``blb_mx`` at ``sa_en`` stayed near
600 mV.

.. list-table:: ss, 1.08 V, 125 C, delays in ps
   :header-rows: 1

   * - RCNT (cells)
     - 0 (2)
     - 1 (4)
     - 2 (6)
     - 3 (8)
   * - CLK to WL_EN
     - 1694
     - 1694
     - 1694
     - 1694
   * - WL_EN to word line
     - 177
     - 177
     - 177
     - 177
   * - word line to RBL_DONE
     - 561
     - 446
     - 406
     - 392
   * - RBL_DONE to ISO fall
     - 273
     - 269
     - 270
     - 270
   * - RBL_DONE to SA_EN
     - 503
     - 499
     - 500
     - 500
   * - ISO fall to SA_EN
     - 230
     - 229
     - 229
     - 230
   * - SA_EN to Q
     - 732
     - 732
     - 732
     - 733
   * - access (ns)
     - 3.666
     - 3.548
     - 3.508
     - 3.496
   * - least differential (mV)
     - 614
     - 604
     - 598
     - 598

.. list-table:: ff, 1.32 V, -40 C, delays in ps
   :header-rows: 1

   * - RCNT (cells)
     - 0 (2)
     - 1 (4)
     - 2 (6)
     - 3 (8)
   * - CLK to WL_EN
     - 1084
     - 1084
     - 1084
     - 1084
   * - WL_EN to word line
     - 71
     - 71
     - 71
     - 71
   * - word line to RBL_DONE
     - 204
     - 168
     - 156
     - 151
   * - RBL_DONE to ISO fall
     - 112
     - 113
     - 114
     - 114
   * - RBL_DONE to SA_EN
     - 208
     - 209
     - 210
     - 210
   * - ISO fall to SA_EN
     - 96
     - 96
     - 96
     - 96
   * - SA_EN to Q
     - 284
     - 282
     - 284
     - 284
   * - access (ns)
     - 1.851
     - 1.815
     - 1.805
     - 1.800
   * - least differential (mV)
     - 828
     - 817
     - 811
     - 812

Every count read without error at both corners. The runs are
``runs/sim/2026-12-24_replica_timing_{ss,ff}_rcnt{0,1,2,3}``.

The word line to ``rbl_done`` delay fits a fixed part plus a part inversely proportional to the
cell count, 336 ps plus 451 ps divided by the cells at ss and 133 ps plus 141 ps at ff. Only the
second part depends on the count, and at two cells it is 225 ps of the 1064 ps from the word line
to ``sa_en``. The rest is the word line reaching the cells, the three detector stages with their
trip near 0.35 vdd, and 500 ps of the phase driver after ``rbl_done``. Each step adds two cells, so
the steps shrink roughly as the square of the count, and 6 to 8 cells gains only 14 ps at ss.

The differential does not follow the count at all, because the low mux output stops near 0.47 V at
ss and 0.49 V at ff, where the PMOS read mux turns off. At 3.36 mV/ps (tt) the data bitline passes
the 78 mV that the amplifier needs (30 mV plus six times its 8 mV worst offset sigma) about 25 ps
into its droop, far sooner than any detector and phase chain, so no count can place ``sa_en`` at a
chosen differential. The count can only trim the delay, and the fastest count is also the one that
leaves the least margin.

The largest parts of the access time at ss are elsewhere. The clock to ``wl_en`` takes 1.69 ns and
``sa_en`` to ``q`` 0.73 ns. The runs of the shorter isolation path below, where the clock to
``wl_en`` takes 1.71 ns, split it into 0.85 ns from the clock to the sequencer's request (its
cosimulated 0.6 ns and its kit buffers), 0.58 ns for the equaliser and mux to turn off and ``az``
to fall, and 0.27 ns from ``az`` to ``wl_en``. A 3.0 ns access at ss needs 0.5 to 0.7 ns from
these, since the word line to ``sa_en`` at eight cells (892 ps) is already only 660 ps above the
isolation window that the offset needs.

Two netlist changes were measured on the same bench at ss and ff for every count, on the design before the change of phase order, and neither is taken into the design. The first
shortens ``rbl_done`` to ``iso`` (the isolation hold's pull-down stack at 2 and 3 um, the isolation
command's pull-up at 3 um) and doubles the detector's first two stages at the same trip point. The
second let each count step double the cells, to 2, 4, 8 and 16, with replica cells 8 to 15 joining
at the top count.

.. list-table:: ss, delays in ps, for RCNT 0 to 3
   :header-rows: 1

   * - Design
     - Word line to RBL_DONE
     - RBL_DONE to ISO fall
     - ISO fall to SA_EN
     - Access (ns)
     - Least differential (mV)
   * - first cut (2, 4, 6, 8 cells)
     - 561, 446, 406, 392
     - 273, 269, 270, 270
     - 230, 229, 229, 230
     - 3.666, 3.548, 3.508, 3.496
     - 614, 604, 598, 598
   * - shorter isolation path (2, 4, 6, 8 cells)
     - 568, 431, 392, 367
     - 192, 188, 185, 190
     - 227, 226, 226, 227
     - 3.605, 3.464, 3.422, 3.404
     - 607, 590, 584, 582
   * - and doubled cells (2, 4, 8, 16 cells)
     - 568, 431, 377, 368
     - 192, 188, 189, 187
     - 227, 226, 228, 226
     - 3.605, 3.464, 3.410, 3.400
     - 607, 590, 583, 582

.. list-table:: ff, delays in ps, for RCNT 0 to 3
   :header-rows: 1

   * - Design
     - Word line to RBL_DONE
     - RBL_DONE to ISO fall
     - ISO fall to SA_EN
     - Access (ns)
     - Least differential (mV)
   * - first cut
     - 204, 168, 156, 151
     - 112, 113, 114, 114
     - 96, 96, 96, 96
     - 1.851, 1.815, 1.805, 1.800
     - 828, 817, 811, 812
   * - shorter isolation path
     - 206, 161, 152, 146
     - 79, 80, 78, 78
     - 95, 94, 94, 94
     - 1.824, 1.781, 1.768, 1.763
     - 815, 801, 796, 794
   * - and doubled cells
     - 206, 161, 147, 144
     - 79, 80, 79, 79
     - 95, 94, 94, 94
     - 1.824, 1.781, 1.765, 1.763
     - 815, 801, 794, 793

Every count of both changes read without error. The runs are
``runs/sim/2026-12-24_replica_timing_{ss,ff}_rcnt{0,1,2,3}_short_iso`` and ``_doubled_cells``. The
shorter isolation path takes 80 ps (ss) and 34 ps (ff) off ``rbl_done`` to ``iso`` and leaves the
window from ``iso`` to ``sa_en`` within 4 ps, because ``sa_en`` still waits for the far end of
``iso``. Its heavier load on ``az_low`` delays ``wl_en`` by 15 ps at ss, and the stronger detector
gains 25 ps at eight cells and loses 7 ps at two, where the larger gate on ``rbl`` costs more than
the drive gains. The word line to ``iso`` fall, during which the amplifier sees the bitlines,
shrinks with it. In the offset bench (RCNT = 0) the nominal pre-gain at ``iso`` fall drops from
3.72 to 3.49 at tt and from 3.76 to 3.55 at ss
(``runs/sim/2026-12-24_offset_{tt,ss}_nominal_before`` and ``_short_iso``). The offset sigma was
not rerun with samples, so this 6% of pre-gain must be weighed against the offset rows. The checkerboard bench reads without error with it at ss (3.60 ns, 609 mV, 2.415 pJ
against 2.414 pJ) and ff (1.82 ns) (``runs/sim/2026-12-24_macro_checker_{ss,ff}_short_iso``).

Doubling the cells gained 9 ps at ss from 8 to 16 cells instead of the 33 ps that the fit predicts,
because the added cells turn on a select gate later than ``rwl`` and the detector's fixed part
stays. It was taken back out. The count only sets the part of the delay that the cells set, at most
225 ps at ss, so a count whose steps stay visible needs a heavier replica bitline and every
selectable cell driven in step with ``rwl``, at the cost of a slower RCNT = 0.

With the data bitline this fast, the replica is best used as a delay trim, and the fastest count
whose least differential over ss and ff is at least 78 mV is RCNT = 3 (eight cells, 598 mV at ss on
the first cut and 582 mV with the shorter isolation path). That differential is held by the mux and
says nothing about the offset margin of an earlier ``sa_en``. With the shorter isolation path, RCNT
= 3 also reads without error at tt (2.36 ns, 679 mV), sf (2.83 ns, 590 mV) and fs (2.84 ns, 600 mV)
(``runs/sim/2026-12-24_replica_timing_{tt,sf,fs}_rcnt3_short_iso``). The other counts were not run
at those corners.

With the shorter isolation path the access at ss is 3.40 ns at RCNT = 3, so the 3.0 ns aim is not
reached through ``sa_en``. The remaining 0.4 ns can only come from the clock to ``wl_en`` (1.71 ns)
or from ``sa_en`` to ``q`` (0.73 ns). The largest analog part of the first is the wait for the
equaliser and mux to be seen off before ``az`` falls, and for ``az`` to be seen low before
``wl_en`` rises, 0.86 ns through about eight gate stages that include the equaliser, mux and ``az``
lines. That interlock protects the auto-zero from the release kick (design review R4).

A third change widened the gates of that path on top of the shorter isolation path (the request
inverter, the equaliser and mux gates, the ready gate, the ``az`` gate, the ``az_low`` inverter and
the ``wl_en`` gate). It took the clock to ``wl_en`` at ss from 1.71 to 1.56 ns and the access at ss
to 3.45 ns at RCNT = 0 and 3.25 ns at RCNT = 3, and at ff to 1.76 and 1.70 ns, with the isolation
window unchanged (``runs/sim/2026-12-24_replica_timing_{ss,ff}_rcnt{0,3}_wide_request``). In the
offset bench the amplifier outputs then moved 26 mV (tt) and 29 mV (ss) between the fall of ``az``
and the word line, against 0.3 mV and 7.8 mV with the shorter isolation path alone, and the nominal
pre-gain fell to 3.38 (tt) and 3.50 (ss)
(``runs/sim/2026-12-24_offset_{tt,ss}_nominal_wide_request``). A faster ``az`` most likely falls
while the equaliser and mux lines are still rising, so part of their release kick lands after the
auto-zero. The checkerboard bench read without error with it at ss (3.45 ns) and ff (1.76 ns)
(``runs/sim/2026-12-24_macro_checker_{ss,ff}_wide_request``), so its cost shows only in the offset
bench. The change was taken back out. A shorter path to ``wl_en`` needs the interlock to wait for
the far ends of those lines to settle, and the offset rows must then confirm it with samples.

Offset search longer than it needs
----------------------------------
An offset sample took six to nine trials (seven at sf), two to find the scale and the rest
bisections from a 5 mV bracket, and each trial is a fresh operating point and an 18.5 ns
transient. The pre-amplified spread at ``iso`` is linear in the bench current, so its zero, taken from the
first two trials, was tried as the threshold. It misses by 0.1 to 0.5 mV of split at sf and by
about 0.75 mV at ff, because the latch stage that follows the pre-amplifier keeps an offset of
its own. The search therefore runs its third trial at that zero and widens from 0.48 mV until
the decision changes. A first reach of 0.24 mV saved nothing at ff, where it needed three
widenings, and a guess that trial 1 has already passed is not run, which brought one sample at tt
from nine trials to four. Over the samples compared, the trials fell from 28 to 21 at sf (four samples),
from 22 to 16 at ff and from 15 to 11 at tt (three and two samples), and the sigma at sf moved
from 2.376 to 2.389 mV. Every bracket overlaps the one found before, so both searches hold the
same threshold, and the offsets differ by no more than the half widths of the two brackets
(``runs/sim/2026-12-24_offset_sf_guess``).

The conventional latch has no pre-amplifier, and its outputs at ``iso`` are already regenerating
(up to 0.6 V apart, a pre-gain reading of 75 to 82), so the zero says nothing there. The guess is
used only where the pre-gain lies between 1 and 20 and both spreads are under 0.2 V, and the
conventional latch keeps the search from level 0 with its figures unchanged
(``runs/sim/2026-12-24_latch_offset_tt_guess``).

A 0.5 ns step ceiling on the trial was tried as well. It saved under 1% of the CPU time of a
seven-trial sample, because the trial's time goes to its edges, and it moved the split at
``sa_en`` of the first two trials by up to 0.067 mV, so the ceiling stays at 50 ps
(``runs/sim/2026-12-24_offset_sf_tmax500p``).

Macro step ceiling
------------------
A step ceiling of 0.5 ns in place of 50 ps cut the iterations of the checkerboard bench at ff by
a quarter over its first 60 ns, but it moved the access time by 6.5 ps, and a ceiling of 0.2 ns
moved it by 8.8 ps, both beyond the 5 ps the comparison allows. The bit errors, bitline
differential and read energy held. The change is not monotonic in the ceiling, so the access
time carries a few picoseconds of time-point placement, and a ceiling above 50 ps needs a
measure of the access that does not depend on it. The macro decks keep 50 ps
(``runs/sim/2026-12-24_macro_checker_ff_tmax``).

Phase driver sized for the drawn slice's lines, not kept
--------------------------------------------------------
The second cut of the drawn slice put 3 to 8.4 fF of wiring on each shared phase line in every
slice (``dlat`` 8.35, ``az`` 7.85, ``iso`` 7.13, ``azb`` 6.68, ``pre_n`` 5.97, ``eq_n`` 4.21,
``sa_en`` 3.02 fF), where the netlist estimates 1.28 fF. For this trial the wire estimates in
``netlist/piste_sense.sp``, ``bench/other_slices.sp``, ``replica_delay`` and ``column_read`` were
given the extraction's sums over the eight slices, with two pairs as coupling instead of load to
ground, ``az`` to ``iso`` (20.8 fF) and ``az`` to ``azb`` (18.7 fF). ``iso`` is boosted before ``az`` rises in the low phase
and then floats on its bootstrap, so the rise of ``az`` lifts it by about 0.24 V at ff, and the
fall of ``az`` before the word line takes the same step back.

On these loads the former driver left ``az`` at 1.07 V at ss and slowed every phase edge two to
three times, as the extracted macro run had shown (1.06 V). The output devices of the ``dlat``,
``az``, ``azb``, ``iso``, ``sa_en``, equaliser, mux and precharge drivers, the gates ahead of them
and the ``az`` and ``sa_en`` bootstrap capacitors were widened until the edges and levels at ss
matched those of the schematic loads. The ``iso`` bootstrap capacitor went the other way, to
3.2 um. At 4.35 um the isolation line reached 1.72 V at ff once ``az`` rose, and at 3.2 um the
highest node at ff is 1.63 V. During the read ``iso`` is then at 1.14 V at ss against 1.29 V
before, because the part of its level that comes from ``az`` leaves when ``az`` falls. The same
step moves both amplifier outputs up by 79 mV between the fall of ``az`` and the word line in the
nominal offset run at tt (3 mV before), with a pre-gain of 5.09 and an offset of 0.70 mV
(4.90 and 0.57 mV before). The offset samples have not been rerun.

.. list-table:: ss, ps from the clock edge with the 10 to 90% time in parentheses, levels in V
   :header-rows: 1

   * - Edge
     - Schematic loads, former driver
     - Drawn loads, former driver
     - Drawn loads, new driver
   * - ``az`` fall
     - 1313 (93)
     - 1434 (234)
     - 1303 (86)
   * - ``azb`` rise
     - 1418 (126)
     - 1585 (357)
     - 1433 (129)
   * - ``sa_en`` rise
     - 2631 (190)
     - 2832 (264)
     - 2627 (193)
   * - ``dlat`` rise
     - 2877 (168)
     - 3255 (482)
     - 2879 (176)
   * - ``iso`` fall
     - 3027 (92)
     - 3301 (191)
     - 3050 (115)
   * - ``az`` before the read
     - 1.263
     - 1.068
     - 1.273
   * - ``iso`` during the read
     - 1.288
     - 1.099
     - 1.142

The schematic macro reads the checkerboard at ss without error in 3.34 ns, with ``az`` at 1.27 V,
a least differential of 504 mV and 3.20 pJ a read. With the extracted slice in its place the read
is still correct but takes 4.86 ns against 4.80 ns with the former driver, although ``az`` now
reaches 1.24 to 1.28 V and ``sa_en`` comes 200 ps sooner. The figures and the split of each read
are in ``runs/sim/2026-12-24_macro_checker_ss_extracted_slice_attempt3``.

The time from ``sa_en`` to ``q`` is lost in the slice, not in the driver. At ``sa_en`` the
amplifier outputs of the extraction are 290 to 410 mV apart against 550 to 640 mV in the
schematic, and with 8 to 11 fF on each input and output trunk the cross-coupled pair needs 1.2 to
1.4 ns to bring them half the supply apart. The data latch then takes about 0.75 ns to ``q``,
against 0.32 ns from ``set_n`` to ``q`` in the schematic, because each of its inner nodes carries
7.9 to 9.6 fF of wiring on 0.3 and 0.4 um devices and ``q`` 10.8 fF. The slow ``dlat`` of the former driver had hidden the first part, since
it waited for the amplifier. A ``dlat`` as fast as in the schematic pulls ``set_n`` and ``rst_n``
both part way down while ``sa_outb`` is still near 0.8 V, and the latch holds ``q_int`` and
``qb_int`` both high until the amplifier resolves. The data latch was not resized, because
``layout/sense_slice.py`` draws its devices and LVS checks them against
``netlist/data_latch.sp``. A read within 4 ns with the drawn slice needs shorter amplifier and
latch wiring in the layout, or a latch sized for its drawn wiring in both the layout and the
netlist.

The driver and the new estimates stay on their branch and are not in the design. They raised
the schematic's read energy at ss from 2.44 to 3.20 pJ, which was not run at tt, where the row
of 4.0 pJ stood at 3.69 pJ before, and the boost of the one-slice settling bench to 197 mV
against its own row of 200 mV. Their loads are those of the second cut, whose line wiring the
fourth cut cuts by a third to a half.

Sequencer slower than its simulated delay
-----------------------------------------
The macro benches simulated the sequencer with a clock-to-output of 0.6 ns, and the flow's SDC
held the synthesised sequencer to it. Routed at the slow corner with the 5% derate, the worst
output (``wl_req`` from the falling-edge register) arrives 0.91 ns after its clock edge, so the
setup slack was -0.31 ns after four layouts. The clock tree costs 0.29 ns, because the Liberty
fanout limit of 8 forces a buffer level, the register 0.30 ns and the kit's only xor2 0.21 ns,
which leaves about 0.63 ns as the least this structure reaches. The cosim delay is now 1.0 ns
and the SDC holds every output to it, with 84 ps of setup slack left
(``runs/flow/2026-12-25_sequencer_flow``). Every access is 0.40 ns longer for it, 3.75 ns at ss
on the schematic (``runs/model/2026-12-25_model_ss``).

Negative values in a composed vector
------------------------------------
``replica_timing`` printed no ``iso_to_sa_en_ps`` once ``iso`` was made to fall after ``sa_en``.
ngspice's ``compose ... values`` reads a list of negative numbers as one subtraction, so the
vector became a scalar and its indexing failed. The bench now takes the window from ``sa_en``
to ``iso``, which is positive.

Model's slice run on ideal phase lines
--------------------------------------
The first slice run of the model drove ``iso``, ``sa_en`` and ``dlat`` from sources behind
1 kOhm with 60 ps edges and opened ``dlat`` 100 ps after ``sa_en``. It gave 496 ps from ``sa_en``
to ``q`` at ss, against 702 ps in the macro, and the model's access came out 9.6% short of the
transistors' at ss with the 0.6 ns sequencer delay, just inside the specification's 10%
(``runs/model/2026-12-25_model_ss_first_slice_run``). The slice run now sits behind the phase
driver and the replica, with the other seven slices as load, and reads a real cell. It gave
604 ps for a falling ``q`` and the model 5.7% short at ss (``runs/model/2026-12-25_model_ss_falling_q_only``),
but the macro's slowest read turns ``q`` high. The run now reads three times and takes the slower
direction, 669 ps at ss, and the model is 3.9% short (``runs/model/2026-12-25_model_ss``). The rest
of the gap is the word-line path, since the phase run loads the word lines with gate stand-ins and
is 94 ps faster at ss than the macro's array.

Bitline curve fitted above the splits that matter
-------------------------------------------------
The first fit of the bitline curve took six splits from 78 mV upwards and extrapolated a lag to
zero, so the 10 to 70 mV that the bit-failure figures need lay outside the fitted points. Two
more splits, 15 and 30 ps after the word line, showed the split growing as the square of time
while the word line rises (1.7 and 5.1 mV at ss), which a plain exponential cannot follow. The
bitline equation now ramps the cell current up over a fitted rise time, 160 ps at ss, and the
largest residual over all eight points is 3.6 mV.

Offset depends on the read before it
------------------------------------
The offset bench reads a stored 1 before every trial. Running the trials one after another in a
single transient, so that each trial read follows the previous trial, moved the 40 offsets at tt
by -0.46 mV on average and by up to -1.38 mV, while the sigma changed only from 2.53 to 2.59 mV.
With the read of the 1 kept between trials, a trial two reads back still moved single samples at
sf by up to 0.37 mV. A read decided close to its threshold thus leaves the amplifier about 1 mV
away from the state that auto-zero restores in one half cycle, as the data latch's kickback did
before it was gated. The bench keeps its fresh transient for every trial and its fixed read of
the 1 (``runs/sim/2026-12-25_ci_time_trials``, runs 7 and 8).

CI over its time
----------------
The whole CI took 63 to 75 min on 8 cores against an aim of 30 to 40 min, and 53 min in
``runs/ci/2026-12-25_ci_run_4``, whose simulations add up to about 24,800 CPU seconds. In a macro run about 60%
of the CPU samples fall in the PSP model and the maths library, and in an offset trial the matrix
load, which is mostly device evaluation, takes 92% of the time. A coarser step, trapezoidal
integration, bypass, other gmin stepping and saved states were tried and either moved access by
more than 5 ps, moved offsets by more than 0.1 mV or saved little
(``runs/sim/2026-12-25_ci_time_trials``). Two changes were kept. The model bench now runs its decks
four at a time, because its twelve mismatch decks at tt had kept CI running on one core for its
last 470 s. The offset search around the pre-amplified guess now doubles its reach up to 3.84 mV
before it grows fourfold, which saves two trials where the guess misses by 1 to 2 mV.

Access left for the drawn slice
-------------------------------
With the extracted slice the macro missed access_time at ss after four layouts (best 4.09 ns with
the former 0.6 ns sequencer delay), and the 1.0 ns delay adds 0.40 ns to that. The read at ss,
RCNT = 3, on the schematic takes 3.750 ns (model bench, ``runs/ci/2026-12-25_ci_run_3``): 1251 ps
from the clock to ``wl_req``, 583 ps to ``az`` falling, 259 ps to ``wl_en``, 177 ps to the word
line, 392 ps to ``rbl_done``, 386 ps to ``sa_en`` and 702 ps to ``q``. The drawn slice takes 1076
to 1315 ps from ``sa_en`` to ``q``
(``runs/sim/2026-12-24_macro_checker_ss_extracted_slice_attempt4``), which would put access
near 4.36 ns, so at least 0.37 ns must come back, from the slice or elsewhere. The places it could
come from are these.

- In the fifth cut the data latch's 0.3 um NAND stacks drive inner nets of 3.4 to 4.7 fF, and
  each amplifier output carries 5.4 to 5.5 fF of wiring. The losing output passes 0.3 vdd only
  973 to 1075 ps after ``sa_en``.
- The bitline split at ``sa_en`` is 512 mV, against the 52 mV that the RCNT rule needs. At
  1.5 mV/ps the replica could fire about 0.3 ns earlier, but the amplifier would then start
  regeneration from a smaller split.
- ``az`` fell 583 ps after the requests, because the equaliser and the unselected mux had to be
  seen off first, and they follow the requests and the address from the sequencer. Twice the pull-down
  on ``az`` and 5 um in place of 3 um in the equaliser and mux drivers gave back only 35 ps
  (``runs/sim/2026-12-25_replica_timing_ss_az_drivers``). In the read at 25 ns the chain has seven
  stages of 64 to 185 ps each at ss, and the decoder's dummy is ready 236 ps before ``az`` is seen
  low, so ``wl_en`` waits for the auto-zero chain alone. Ending auto-zero with its request gave
  0.24 ns, but only by letting it race the equaliser (see the next note).
- The routed sequencer needs 0.91 ns from its clock pin to ``wl_req``, of which the clock tree
  takes 0.29 ns, the register 0.30 ns and the xor2 0.21 ns.

Auto-zero released with its request
-----------------------------------
The phase driver then ended auto-zero only once the equaliser and the unselected mux were seen
off, so that the loop would take up their turn-off charge. A trial that ended auto-zero with its request brought
access at ss from 3.75 to 3.51 ns and lowered the offset sigma over the same 40 samples from 2.52
to 2.26 mV at tt and from 3.69 to 2.67 mV at sf, while single samples moved by up to 7.5 mV. The
likely cause is that ``az`` falls only about 0.3 ns after those edges at ss, while the loop is
still settling from them. The trial was not kept, because its reviewer showed three faults. At ff
``az`` and ``eq_n`` cross half the supply within 0.4 ps of each other, so the order is a race. The
step lands on the held inputs, 26.5 mV at ff against the plan's 20 mV, and moves the outputs down
by up to 275 mV. The word line is no longer interlocked behind the equaliser and the mux. Eight
samples at ff and ss gave 2.84 and 2.22 mV against 2.67 and 2.33 mV, no clear gain. A fixed order
(the equaliser and mux off once ``az`` is seen low, the word line once both are seen off) puts the
three stages back in series and, by a count of its gates, gives the time back
(``runs/sim/2026-12-25_az_release_trial``, branch azorder). That order is the one now built (see
"Auto-zero ended before its inputs had settled").

Static data latch held back by the amplifier
--------------------------------------------
With the drawn slice's extraction in the macro the read at ss took 4.48 ns, 1.31 ns of it from
``sa_en`` to ``q`` against 0.70 ns on the schematic (``replica_timing``, RCNT = 3). At ``sa_en``
the amplifier outputs stood at 1.07 and 0.74 V. Only one bitline falls in a read, so one input
had moved 0.19 V below its trip point while the other had drifted 30 mV down with the common mode,
and both outputs sat above the trip point of the latch's input nands. Cross-coupling then first
lifted the low input towards the higher output, the outputs stayed 0.3 to 0.4 V apart for
0.9 ns, and the nand on the losing side sagged when ``dlat`` rose. A read of 1 also passed three
gates after its nand (``q_int``, ``qb_int``, the output inverter).

Edits of the extracted deck showed where the time goes. Wider latch devices gave 0.25 ns, wider
cross-coupling switches 0.06 ns, half the amplifier's wiring 0.04 ns and sixteen replica cells
0.09 ns, while an earlier ``iso``, a larger ``sa_en`` bootstrap and wider inverters gave nothing.
Opening the static latch earlier made it slower, because both nands then sagged.

The data latch now compares the two outputs instead of each with a trip point. A clocked
differential stage, reset while ``dlat`` is low, drives ``set_n`` and ``rst_n`` of a nand
set-reset latch, and ``q`` is the set side's nand itself, so a read of 1 reaches ``q`` one gate
after ``set_n``. ``dlat`` rises with the latch command (``iso_cmd``) instead of after ``sa_en``
is seen high, and its driver is twice as wide, so it rises in step with ``sa_en``. The input
pair is 1.0/0.26 um. The stage's own mismatch reaches the read divided by about 80 to 200 (on
the first cut of the stage, a 30 mV source in series with one input moved the offset by 0.1 to
0.7 mV at tt, ss, ff and sf), because near the threshold the outputs barely move until the pair
regenerates. Its loading of the outputs
between ``sa_en`` and ``iso`` lowers the pre-gain that the offset bench prints (4.13 against
4.90 at tt), so that figure no longer compares with the earlier entries. The conventional slice
keeps the static latch (``nand_latch``), which follows the latch until it has resolved. Behind
the clocked stage the conventional latch's sigma fell from 11.0 to 5.0 mV over the model's six
seeds, because the decision was taken before its cross-coupled pair added its mismatch.

On the schematic the read at ss takes 3.52 ns (504 ps from ``sa_en`` to ``q``), and the read
energy at tt rises from 3.74 to 3.96 pJ, 1% inside the specification's 4.0 pJ. No split by net
was run, but the clocked stage discharges its inner nodes and one output in every read, which the
static latch did not, and ``dlat`` has a wider driver and more gate on it. On the
extraction of the redrawn slice it takes 3.83 ns, against 4.48 ns with the former latch, but the
read energy at tt is 4.77 pJ there, against the specification's 4.0 pJ, so the macro rows still
run on the schematic slice. The sf offset over eight samples moved from 4.26 to 4.65 mV. The
runs are in ``runs/sim/2026-12-25_data_latch_trials``.

The first cut of the clocked stage had no wiring on its inner nodes, and one trial of the
offset bench stopped with "timestep too small" as ``dlat`` rose. Estimated wire loads of 1 to
2 fF on those nodes, which the drawn slice exceeds, cured it.

Auto-zero ended before its inputs had settled
---------------------------------------------
The ``az_settle`` bench held ``az`` on through the instants it judged, so no access started
before them, and it gave 0.10 mV at ss, -40 C. In a read the phase driver turned off the
equaliser and the unselected mux first and ended auto-zero once both were seen off. Their
turn-off lifted both mux outputs by 38 mV and each inverter input by about 12 mV, 0.2 to 0.3 ns
before ``az`` started to fall. The loop's slow mode at ss, -40 C is the coupling capacitor
recharging through the isolation switch, about 0.42 ns a time constant, so little of the step
was gone. ``az_settle_read`` runs the whole macro through four reads that alternate 00 and ff
and compares each input where ``az`` starts to fall with its value at the end of a long
clock-low phase. It read 8.62 mV on the schematic slice and 19.1 mV on the drawn slice's
extraction, where ``eq_n`` couples 1.10 fF into ``blb_mx`` and 0.39 fF into ``bl_mx``, so the
inputs also split by 4.9 mV.

``az`` now falls with its request, the equaliser and the unselected mux turn off once ``az`` is
seen low (at once in a write), and the word line waits for both to be seen off. Their charge
reaches the held inputs as a common-mode step of 22 to 26.5 mV at the five corners, measured
from the start of the ``az`` fall to ``sa_en`` (6 to 11 mV before), and 35 mV at ff in the first
read after an access whose replica never fired. The plan bounds that step at 20 mV so that the
outputs stay within 0.3 V of trip. The bound is exceeded on purpose. Over eight mismatch samples
the outputs move at most 226 mV (ff) between the fall of ``az`` and the replica word line, the
pre-gain without mismatch stays at 3.9 to 4.7 (3.7 to 4.5 before), and the row
``output_step_after_az`` holds that move to 300 mV on the forty samples of every offset corner.

With that order alone the inputs were still 2.30 mV off. As ``az_off`` rose, the 2.5 um pmos of
the ``az`` driver released its channel charge into the boosted line and lifted ``az`` by 60 mV
and the inputs by 2.7 mV just as ``az`` began to fall. A 1 um pmos halved the lift (1.44 mV), but
on the drawn slice's heavier ``az`` line ``az`` then took 1.2 ns to reach its level after a read,
and the loop was still 10 mV from settled when the next request came (12.1 mV). The pmos is
2.5 um again and its gate follows ``az_off`` through two inverters, so the nmos already pulls
``az`` down when the pmos lets go. With a 0.6 um pull-up in the second inverter the two overlapped
for 174 ps at ss and drew ``vb_az`` down to 0.70 V, 0.38 V below the supply, which forward-biases
the source junction of the bootstrap's precharge pmos. A 2 um pull-up cut the overlap to about
125 ps and ``vb_az`` stays above 0.88 V. The error is now 0.49 mV on the schematic and 1.18 mV on the drawn slice's extraction.

The read at ss takes 3.509 ns (3.519 ns before) and the read energy at tt is 3.974 pJ (3.96 pJ,
with the first delay inverters).
Over the same eight samples the offset sigma moved from 4.65 to 3.17 mV at sf and from 2.36 to
2.57 mV at tt, and it is 2.88 mV at ff, 2.34 mV at ss and 2.27 mV at fs.

On the drawn slice every line that moves after auto-zero now reads as offset if it couples more
into one mux output than into the other. With the sixth cut the offset bench at tt gave 11.0 mV
without mismatch, against -0.9 mV with the former order, because ``eq_n`` ran beside ``blb_mx``
(1.10 against 0.39 fF). In the seventh cut ``eq_n`` and ``pre_n`` have a rail at every row that
uses them, the mux outputs end at the same height, and the mux and ``az`` lines reach both outputs
alike (0.10 and 0.10 fF from ``eq_n``). It gives 4.8 mV at tt and 4.6 mV at ss without mismatch.
About 1 mV of that is ``azb``, whose rail lies under the lower bottom plate alone (0.44 fF into
``blb_mx``), and the rest was not split. The runs are in
``runs/sim/2026-12-26_az_settle_read.txt``.
