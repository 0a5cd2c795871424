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
the macro, and the trunks of each inverter's input and output are to be separated and shielded.

