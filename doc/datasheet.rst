piste-sense datasheet
=====================

piste-sense is a 256-bit SRAM read macro, 32 words of 8 bits, on IHP SG13G2. Every transistor is
an sg13_lv device on a 1.2 V supply, specified from 1.08 to 1.32 V and from -40 to 125 C, and a
read is correct within 4 ns of the rising clock edge at the slow corner (1.08 V, 125 C) from a
100 MHz clock. Its 16 x 16 array of 6T cells is read through a 2:1 column mux into eight sense
slices. Each slice senses with an auto-zeroed, pre-amplifying inverter pair behind two cap_cmim
coupling capacitors, and a replica bitline fires the sense enable.

Every figure below comes from ngspice runs of the schematic netlists, except where a table or
caption names the drawn layout or the model. Each names the run that made it. Runs of
2026-12-24 delayed the sequencer's outputs by 0.6 ns and those of 2026-12-25 by 1.0 ns, the
clock-to-output that the routed sequencer is held to. The delay moves access time alone.

Pins
----

============  ===============  ================================================================
Pin           Direction        Description
============  ===============  ================================================================
CLK           input            100 MHz clock, 50% duty cycle
RST_N         input            asynchronous reset of the sequencer, active low
CE, WE        input            access and write enables, sampled at the rising clock edge
A[4:0]        input            address, A[4:1] selects the row and A[0] the column of each pair
D[7:0]        input            write data, sampled at the rising clock edge
RCNT[1:0]     input, static    replica cells on the replica bitline: 2, 4, 6 or 8
Q[7:0]        output           read data, held until the next read
VDDA          supply           every transistor block of the macro
VDDD          supply           the sequencer and its output buffers
VSS           ground
============  ===============  ================================================================

CE, WE, A and D must be stable 4 ns before the rising clock edge, as every bench drives them. Q
is specified into 10 fF of wire and a kit flip-flop D pin. RCNT = 3 is the recommended count.

Read cycle
----------

A read starts at the rising clock edge. The sequencer registers the address and raises its requests
1.0 ns later. The phase driver ends auto-zero, then turns off the equaliser and the unselected mux
device, and once both are off raises the word line and the replica word line together. Once the
replica bitline has fallen past its detector, SA_EN cross-couples the pair and ISO opens. DLAT
rises with SA_EN and opens the data latch, a clocked stage that compares the two amplifier outputs
and sets Q through a set-reset latch. Once the stage has decided, Q no longer follows the pair.
Precharge returns after ISO has fallen. At the falling clock edge DLAT falls and resets the clocked
stage while the set-reset latch holds Q, the amplifier is released and auto-zero runs through the
clock-low half. A write drives the selected column through the write driver, with the equaliser and
both mux devices off from its start. After reset the first access may follow the first falling
clock edge.

.. figure:: figures/timing_diagram.png

   Phase lines of one read at tt, RCNT = 3, from a run of the macro (replica_timing) that
   ``make datasheet`` makes. Schematic.

.. figure:: figures/read_waveforms.png

   Bitlines at the mux outputs, amplifier outputs, SA_EN and Q of one read of a slice at tt
   (slice_read). Schematic.

Electrical characteristics
--------------------------

The corners are tt (1.2 V, 27 C), ss (1.08 V, 125 C, wcs passives), sf (1.08 V, -40 C), fs
(1.08 V, 125 C) and ff (1.32 V, -40 C, bcs passives).

=====================================================  =======  =======  =======  =======  =======
Figure                                                 tt       ss       sf       fs       ff
=====================================================  =======  =======  =======  =======  =======
Clock-to-data access, ns (limit 4.0 at ss)             2.57     3.52     3.02     3.01     2.05
Least bitline differential at SA_EN, mV                606      516      533      527      713
Read energy from VDDA per 8-bit read, pJ               3.96     2.63     2.50     3.10     6.80
Average IDDA at 100 MHz, reading, mA                   0.33     0.24     0.23     0.29     0.52
Offset sigma after auto-zero, mV (40 samples)          2.10     2.03     3.94     2.05     2.28
Offset sigma of the conventional latch, mV             9.74
=====================================================  =======  =======  =======  =======  =======

Every figure comes from the checkerboard read and the offset benches of the whole CI run
runs/ci/2026-12-25_ci_run_4 (RCNT = 3, 40 mismatch samples at each corner). Average IDDA is the
read energy over 10 ns and the supply.

.. figure:: figures/access_by_corner.png

   Access by corner of the checkerboard and inverse checkerboard reads in a whole CI run.
   Schematic.

.. figure:: figures/offset_histograms.png

   Input-referred offset of both amplifiers at tt, 40 mismatch samples each (make mc SEED=7
   N=40). Schematic.

The two amplifiers have the same total MOS gate area, 1.61 um2. At tt the auto-zeroed pair's
sigma is 0.22 of the latch's (runs/ci/2026-12-25_ci_run_4), against the specification's 0.5.
The conventional slice keeps a static nand data latch, so its figure is the latch's own.

Clock stopped
-------------

While the clock is low the bitlines float at VDDA and the sixteen inverters stay biased at their
trip points. IDDA with the clock held high is the average from 200 to 300 ns after the last rising
edge, and the current settles higher afterwards, because after an idle rising edge the replica
bitline floats with its precharge off and leaks down through its detector's trip point. No run has
held the clock high until the current settled, so no settled figure is given.

=========================================================  ===========  ===========
Figure at 125 C, no mismatch                                fs, 1.08 V   ff, 1.32 V
=========================================================  ===========  ===========
IDDA, clock held low                                        238 uA       674 uA
IDDA, clock held high, 200 to 300 ns after the last edge    0.84 uA      5.3 uA
Longest clock-low time after which a read is correct        over 100 us  over 100 us
=========================================================  ===========  ===========

The runs are runs/sim/2026-12-24_standby_current_{fs,ff}_125 and
runs/sim/2026-12-24_floating_bitline_{fs,ff}_125, on the design of 2026-12-24. The first cycle
after the clock has been held low for more than 3 us must be idle, so that precharge restores the
bitlines before an access.

Replica count
-------------

RCNT sets how many replica cells pull the replica bitline, and so how early SA_EN fires. A count
is recommended only if its least bitline differential at SA_EN over every corner is at least
30 mV plus six times the worst corner's offset sigma, 54 mV here. Every count holds about 600 mV,
because the low mux output stops near 0.47 V whatever the count, and RCNT = 3 is the fastest.

=====  =============  ============  =====================  ============  =====================
RCNT   Replica cells  Access, ss    Differential, ss       Access, ff    Differential, ff
=====  =============  ============  =====================  ============  =====================
0      2              3.666 ns      614 mV                 1.851 ns      828 mV
1      4              3.548 ns      604 mV                 1.815 ns      817 mV
2      6              3.508 ns      598 mV                 1.805 ns      811 mV
3      8              3.496 ns      598 mV                 1.800 ns      812 mV
=====  =============  ============  =====================  ============  =====================

The table comes from runs/sim/2026-12-24_replica_timing_{ss,ff}_rcnt{0,1,2,3}, with the 0.6 ns
sequencer delay and before ISO was made to wait for SA_EN. Add 0.40 ns to each access for the
present sequencer delay.

Model
-----

A real-number SystemVerilog model of the read column (``rtl/read_column.sv``) gives the access
time from the word-line path, the cell current into the bitline capacitance, the replica delay
for each count, the coupling ratio, the pre-gain and the regeneration of the latched pair. Its
parameters are fitted at each corner from block runs (``python -m piste.model``). Its access
agrees with the transistor read within 1.4 to 3.5% at the five corners
(runs/ci/2026-12-25_ci_run_4). At tt it places SA_EN 25% earlier for the auto-zeroed amplifier
than for the conventional latch at a bit-failure probability of 1e-9 (125 against 168 ps from
WL_EN), with offset sigmas from six seeds each. The 40-sample sigmas of make mc give 22.0%, and
the auto-zeroed offset was measured with a later SA_EN than the model places, so the saving is an
upper bound.

.. figure:: figures/bit_failure.png

   Bit-failure probability against the delay from WL_EN to SA_EN for both amplifiers, from the
   model fitted at tt with offset sigmas from its own six mismatch samples
   (runs/model/2026-12-25_model_tt_clocked_latch, the curve of make model). Model.

Layout
------

The sense slice is drawn 6.4 um wide, the pitch of two bitcell columns, and 74.9 um tall, with the
inverter pair and the data latch's clocked stage mirrored about the slice's centre line and the two
MIM capacitors stacked over the pair. Its extraction reads both values from both columns at every
corner (slice_read of the drawn-slice configuration, runs/ci/2026-12-25_ci_run_4, extracted). The
macro with the extracted slice in place reads at ss in 3.82 ns, but takes 4.76 pJ a read at tt
against the specification's 4.0 pJ, and its offset over 40 samples at each corner has a sigma of
2.67 to 4.51 mV when each trial follows a read of 1, but its threshold moves with the reads before
it, and it fails offset_sigma at sf and at ss, 1.08 V, -40 C; its mean is 5.3 to 6.1 mV
(runs/sim/2026-12-26_az_settle_read.txt, extracted), so the macro's figures above are those of the
schematic slice.

.. figure:: figures/sense_slice_layout.png

   The drawn sense slice, main layers, from ``make layout``. Drawn layout.
