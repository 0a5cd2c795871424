# piste-sense

piste-sense is a 256-bit SRAM read macro (32 words of 8 bits, a 16 x 16 array of 6T cells) on
IHP SG13G2 for an automotive microcontroller. Every transistor is an sg13_lv device on one
1.2 V supply, specified from 1.08 to 1.32 V and from -40 to 125 C, and a read is correct within
4 ns of the rising clock edge at the slow corner (1.08 V, 125 C) from a 100 MHz clock.

Each of the eight sense slices senses with an auto-zeroed, pre-amplifying inverter pair behind
two cap_cmim coupling capacitors. While the clock is low both inverters are shorted to their trip
points, so the capacitors store each inverter's offset against the released bitlines. During the
read the pair amplifies the bitline droop, and at SA_EN it is cross-coupled and latches, while a
clocked data latch opened with SA_EN compares its two outputs and sets Q. SA_EN is timed by a
replica bitline, and a synthesisable SystemVerilog sequencer, simulated in ngspice
through d_cosim, produces the phases from the clock and the replica.

```
 CLK CE WE A[4:0] D[7:0] RST_N                 RCNT[1:0] (static)
   |                                              |
 [sequencer (SV, d_cosim)]--A_q,D_q,requests-+   [replica column + detector]--RBL_DONE--+
   | kit buffer cells on VDDD                |          ^ RWL (dummy decode path)       |
 [phase driver: interlocks, boosted AZ ISO SA_EN]<--------------------------------------+
   | WL_EN, predecode enable    | PRE_N EQ_N MUX_N AZ ISO SA_EN DLAT WR_EN WSEL
 [row decoder + WL drivers]--WL[15:0]--> [array 16 x 16, 6T] --BL/BLB[15:0]
                                                 |
                 8 x [sense slice: precharge-equalise, 2:1 mux, write select,
                      auto-zeroed sense amplifier with isolation, data latch] --> Q[7:0]
```

## Results

Every figure below comes from the schematic netlists in `netlist/` simulated by `signoff run` in
the whole CI run of 2026-12-25 (runs/ci/2026-12-25_ci_run_4), except the layout rows, which come from
the drawn sense slice, and the logic and flow rows. The macro benches still simulate the schematic
slice (see Layout). The sequencer's outputs are delayed 1.0 ns in the macro, the clock-to-output
that the routed sequencer is held to. The runs behind the other records are under `runs/`, each
with the command that made it. Rows not met, and every part not built yet, are listed in
`signoff/pending`.

| Row | Limit | Worst measured | Corner | Source | Run |
|---|---|---|---|---|---|---|
| Pattern read, bit errors (pattern_read) | 0 at tt | 0 | tt | schematic | runs/ci/2026-12-25_ci_run_4 |
| Checkerboard read, bit errors (checkerboard_read) | 0 at every corner | 0 | every corner | schematic | runs/ci/2026-12-25_ci_run_4 |
| Inverse checkerboard read, bit errors (inverse_read) | 0 at every corner | 0 | every corner | schematic | runs/ci/2026-12-25_ci_run_4 |
| Clock-to-data access (access_time) | at most 4.0 ns at ss | 3.52 ns (3.75 ns with the static data latch, runs/ci/2026-12-25_ci_run_3) | ss | schematic | runs/ci/2026-12-25_ci_run_4 |
| Bitline differential at SA_EN (bitline_differential) | at least 30 mV | 516 mV | ss | schematic | runs/ci/2026-12-25_ci_run_4 |
| Read energy from VDDA per read at 100 MHz (read_energy) | at most 4.0 pJ at tt | 3.96 pJ (3.74 pJ with the static data latch) | tt | schematic | runs/ci/2026-12-25_ci_run_4 |
| Offset sigma after auto-zero, 40 samples (offset_sigma) | at most 5 mV at every corner | 3.94 mV (2.03 to 3.94 mV over the five corners) | sf | schematic | runs/ci/2026-12-25_ci_run_4 |
| Offset sigma at typical (offset_sigma_typical) | at most 5 mV at tt | 2.10 mV | tt | schematic | runs/ci/2026-12-25_ci_run_4 |
| Conventional latch offset sigma (latch_offset_sigma, stretch) | no limit | 9.74 mV | tt | schematic | runs/ci/2026-12-25_ci_run_4 |
| Offset sigma ratio (goal offset_sigma_ratio) | at most 0.5 | 0.22 (2.10 against 9.74 mV) | tt | schematic | runs/ci/2026-12-25_ci_run_4 |
| Offset sigma, stretch (offset_sigma_3mv) | at most 3 mV at every corner | 3.94 mV, missed at sf (2.03 to 2.28 mV elsewhere) | sf | schematic | runs/ci/2026-12-25_ci_run_4 |
| Auto-zero settled, slow and cold (az_settling) | at most 2 mV at ss, -40 C | 0.10 mV | ss, -40 C | schematic | runs/ci/2026-12-25_ci_run_4 |
| Auto-zero settled from power-up and both latched states (az_startup) | at most 2 mV | 0.033 mV | ss | schematic | runs/ci/2026-12-25_ci_run_4 |
| Phase margin of the auto-zero loop (az_stability) | at least 45 deg | 93.3 deg | ff | schematic | runs/ci/2026-12-25_ci_run_4 |
| Boost of the auto-zero line in the one-slice bench (az_boost_one_slice, own row) | at most 200 mV | 176 mV | ss | schematic | runs/ci/2026-12-25_ci_run_4 |
| Precharge after iso has fallen in a read (precharge_after_iso, own row) | at least 100 ps | 245 ps | ff | schematic | runs/ci/2026-12-25_ci_run_4 |
| Model access time against transistors (model_agreement) | at most 10% | 3.5% (3.40 against 3.52 ns; 1.4 to 3.5% over the five corners) | ss | model against schematic | runs/ci/2026-12-25_ci_run_4 |
| SA_EN delay saving at 1e-9 (saen_saving, stretch) | at least 25% at tt | 25.4% (125 against 168 ps), an upper bound from six seeds (see Model) | tt | model | runs/ci/2026-12-25_ci_run_4 |
| Coupling ratio at sa_en (coupling_ratio, own row) | at least 0.5 at ss and ff | 0.552 | ff | schematic | runs/ci/2026-12-25_ci_run_4 |
| Sequencer testbench failures (sequencer_function) | 0 | 0 (2,731 checks over 156 cycles) | logic | Icarus | runs/ci/2026-12-25_ci_run_4 |
| Sequencer outputs unknown after reset (sequencer_reset) | 0 | 0 (28,828 samples) | logic | Icarus | runs/ci/2026-12-25_ci_run_4 |
| Stock flow routing violations (flow_routed) | 0 | 0 | slow and fast | routed sequencer | runs/ci/2026-12-25_ci_run_4 |
| Stock flow setup slack (flow_setup_slack) | at least 0 ns | 0.084 ns | slow | routed sequencer | runs/ci/2026-12-25_ci_run_4 |
| Stock flow hold slack (flow_hold_slack) | at least 0 ns | 0.198 ns | fast | routed sequencer | runs/ci/2026-12-25_ci_run_4 |
| Latch-up tie distance (latchup_tie_distance) | at most 20 um | 14.635 um | tt | layout, three abutted slices | runs/ci/2026-12-25_ci_run_4 |
| Spacing beside wide metal (wide_metal_spacing) | 0 violations | 0 | tt | layout, three abutted slices | runs/ci/2026-12-25_ci_run_4 |
| Drawn slice reads 0 and 1 from both columns, bit errors (slice_read in `signoff/sense_slice.toml`) | 0 at every corner | 0 | every corner | extracted layout | runs/ci/2026-12-25_ci_run_4 |

The sense amplifier (`sense_amp`) and the conventional latch it is compared with (`latch_sa`)
both have a total MOS gate area of 1.61 um2 (1.612 and 1.616 um2, the sum of W x L). The
conventional slice keeps a static nand data latch (`nand_latch`), which follows the latch until it
has resolved, so its offset is the latch's own. Behind the clocked data latch of the auto-zeroed
slice, opened with SA_EN, the decision would be taken before the latch's cross-coupled pair adds
its mismatch (see the design notes).

## Use

```
make typ      # checkerboard, inverse checkerboard and LFSR pattern at typical
make check    # build from source, the Python tests, and signoff run on every configuration
```

`make mc SEED=7 N=40` compares the auto-zeroed amplifier with the conventional latch at typical
and records the samples, both sigmas, their ratio and a histogram under `runs/mc/`.
`make signoff` runs the sign-off alone, and `make layout` draws the sense slice (see Layout).
`make model` fits the read column's model at typical and plots its bit-failure probability
against the WL_EN-to-SA_EN delay for both amplifiers into `doc/figures/bit_failure.png` (see
Model). `make flow` takes the sequencer through the kit's stock OpenROAD flow (see Sequencer
flow).
`make datasheet` generates the figures in `doc/figures/` from the CI record `CI_RECORD`, the
`make mc` record of `SEED` and `N`, a slice_read run at tt that it makes itself, and the drawn
slice. Each figure's title names its run and whether it comes from the schematic or the layout.

## Model

`rtl/read_column.sv` is a real-number model of one read column, written as its equations. The
word line opens a fixed path after the clock. The cell current charges the bitline capacitance,
ramping up with the word line over its rise time, and the split at the mux output levels off as
the mux side shares it (C dV/dt = I r(t) (1 - V/V_limit)). The replica fires `rbl_done` a fixed
delay plus a slope over the cell count after the word line, and `sa_en` follows it. The input
split is the coupling ratio times the bitline split plus the offset, the pre-gain multiplies it,
and the latched pair regenerates from there with its own time constant up to the largest split
the slice run reached. `q` follows after the latch delay.

The bench `model` of `signoff/piste_sense.toml` (`python -m piste.model bench`) runs four decks
through the corner's own header and cells.

| Deck | Gives |
|---|---|
| `bench/model/phase.sp`, sequencer, phase driver, row decoder and replica | clock to word line, `rbl_done` to `sa_en` |
| `bench/blocks/replica_delay.sp`, the replica at every count | replica delay, fixed part and slope |
| `bench/model/slice.sp`, one slice behind the phase driver reading a real cell three times | bitline curve, cell current, coupling ratio, pre-gain, `sa_en` to `q` (the slower of a falling and a rising `q`) |
| `bench/blocks/replica_timing.sp`, the macro at RCNT = 3 | the transistor access it is compared with |

It fits the model, runs it in Icarus (`rtl/read_column_access.sv`) over the same four reads as the
macro deck and prints `access_error_pct`. At typical it also runs six mismatch seeds of each offset
bench, fits both sigmas and prints `saen_saving_pct`, the saving in WL_EN-to-SA_EN delay at a
bit-failure probability of 1e-9 per bit. Its decks run four at a time, each ngspice on one
thread, and the run took 2 to 3 minutes at each corner and 4.8 minutes at typical in CI
(runs/ci/2026-12-25_ci_run_4). Over the five corners the model's access agrees with the
transistors' within 1.4 to 3.5%, the model being the faster. In the macro's regime the access is a
sum of fitted block delays, because every read's pre-amplified split exceeds the slice run's, so
the regeneration term is zero.

The saving is 25.4% against the stretch goal of 25% (runs/model/2026-12-25_model_tt_clocked_latch),
with offset sigmas of 1.56 and 10.83 mV from the bench's six seeds. It is not a firm figure. The
same fit with the 40-sample sigmas of `make mc SEED=7 N=40` (2.21 and 10.16 mV, runs/mc/seed7_n40)
gives 22.0%, and those samples taken six at a time give 17.5 to 30.0%. It also moves with the
fitted bitline curve: a wider gate on the latch command moved `sa_en` by about 13 ps and the
saving to 22.6% with almost the same sigmas (runs/sim/2026-12-25_data_latch_trials). The
auto-zeroed amplifier's offset is also measured with SA_EN about 470 ps after the word line,
while at 1e-9 the model places it 15 ps after, where the pre-gain has not built up, so the saving
is an upper bound. The bitline slews at about 3 mV/ps at tt, so the required splits (9.5 mV for
the auto-zeroed amplifier, 67 mV for the latch) come 15 and 58 ps after the word line, and the
110 ps from WL_EN to the word line is common to both.

## Sequencer flow

`flow/run.py` takes `rtl/sequencer.sv` through the kit's stock OpenROAD flow (ORFS, platform
ihp-sg13g2) with the slow and fast Liberty corners, a 5% derate and `flow/sequencer.sdc`, routes it
and prints the routing and antenna violations and the worst setup and hold slack. The SDC holds
every output to 1.0 ns after the clock edge that launches it, and the macro's cosim model delays
the sequencer's outputs by the same 1.0 ns. The flow's own `make lvs` is not used.

## Layout

The sense slice is drawn by `layout/sense_slice.py` (`make layout`) with the kit's SG13_dev
PCells, placed from one table of rows in the script. It writes `build/gds/sense_slice.gds` and
`build/gds/sense_array.gds`, in which three slices abut for the checks of abutment. The slice is
6.4 um wide, the pitch of two bitcell columns, and 74.9 um tall.

A row holds one to four devices, and the devices of a matched pair are mirror images about the
centre of the slice. From the bitline end the rows are placed in this order.

| Well | Rows |
|---|---|
| p | write select, write driver |
| n | write data inverter, precharge, equalize, column mux, precharge and equalize of the mux outputs |
| p | coupling capacitors with the isolation row between them, auto-zero dummy, auto-zero switches, inverter nMOS, cross-coupling switches |
| n | inverter pMOS in two rows, tie, reset pMOS of the latch's inner nodes, cross-coupled pMOS with the output reset pMOS |
| p | latch cross-coupled nMOS, input pair, tail, set-reset nMOS in two rows, tie |
| n | set-reset pMOS in two rows, tie |

Every source, drain and gate reaches a vertical Metal3 trunk of its net through a Metal2 stub.
The supplies and control lines cross the slice on Metal4 rails that join the next slice by
abutment, vdd and vss at every tie row and each control line at the first row that uses it.
pre_n and eq_n have a rail at every row that uses them instead, joined on Metal5 over a vss
track, so that no trunk of theirs runs beside the mux outputs.

eq_n, the mux line of the column not read and azb switch after auto-zero has ended, so each must
couple into bl_mx and blb_mx alike. The mux outputs run on tracks 6 and 7 and end at the same
height, so every rail of the precharge rows crosses both. The column mux has its bl_mx contact at
the bottom of its row, next to the blb_mx contact of the row below, so each mux line meets bl_mx
in one mux row and blb_mx in the other, and the precharge devices of the mux outputs sit near the
centre, clear of the mux lines. The mux lines keep their trunks on tracks 4 and 9, with vdd on
tracks 5 and 8 between them and the mux outputs, fed by a vdd rail in the mux rows.

The amplifier is mirror-symmetric about the centre of the slice, with shorted dummies at both ends
of its matched rows. The two coupling capacitors (3.6 x 3.6 um) lie one above the other over the
amplifier. Both top-plate islands sit in the gap between them, one on each side of the isolation
row, so each top-plate trunk is 1.1 um long. The az rail lies midway between the islands and iso
has one rail 1.71 um to each side of it, so that an edge of either line reaches both islands and
both bottom plates alike. A kick on one plate alone after the auto-zero phase would read as an
offset. The az and iso trunks are mirrored about the middle of the pair, so that each runs as far
under one bottom plate as under the other. The azb rail lies under the lower bottom plate alone, at
the auto-zero dummy row, so azb couples 0.44 fF into blb_mx and none into bl_mx (see
`signoff/pending`). The inverter pMOS follow the cross-coupling row across the well edge without a
tie row between them, and each is drawn as two parallel 0.8 um devices, which LVS merges.

The data latch lies below the amplifier's pMOS, behind one tie row. Its clocked stage is
mirror-symmetric like the amplifier, the set side on the right next to the sa_out track, with
shorted dummies at the ends of its reset, cross-coupled, input and tail rows. The tail is drawn
as two 0.75 um halves. The gates of each cross-coupled pair are joined on Metal1 straight down
from the pMOS row to the nMOS row, and set_n crosses the slice in the pMOS row and rst_n in the
nMOS row, so that no two crossing wires share a row. The tail and the middle nodes of the two
nand stacks are joined on Metal1 without a track. The set-reset nands take the two rows below the
tail and two rows in a well of their own at the foot of the slice, beside the q port.

The Metal3 tracks keep each inverter's input away from its own output, because any capacitance
between them is multiplied by the inverter's gain. Tracks 0 and 1 carry vss and vdd over the
whole slice. The others run as follows, from the left edge to the centre, and mirrored on the
right.

| Tracks | Amplifier rows | Data latch rows |
|---|---|---|
| 2 and 11 | top1 and top2 at the islands, sa_en at its rail | dlat |
| 3 and 10 | in1, in2 | rst_n, set_n |
| 4 and 9 | iso at the islands, azb at its rail, vss along the inputs | rst_mid, set_mid |
| 5 and 8 | sa_outb, sa_out | sa_outb, sa_out, then qb_int on track 5 |
| 6 and 7 | az | q on track 7 |

The vss pieces on tracks 4 and 9 lie between each inverter's input and its own output. The iso,
az, sa_en and dlat lines have a trunk on each side, so their edges reach both inputs or both
outputs alike. In the fifth cut the latch's q_int and qb_int tracks were not a mirrored pair, so
sa_outb had q_int beside it and sa_out had qb_int (0.74 and 0.59 fF). In the sixth cut set_n and
rst_n carry 6.5 and 6.2 fF, each with seven connections and a trunk of about 15 um, the largest
parts being dlat (1.6 and 1.3 fF) and vdd.

The extraction of the slice (`signoff extract signoff/sense_slice.toml sense_slice`, capacitance
only) gives the following wiring per slice, summed over every capacitor on each net of
`build/extracted/sense_slice.spice`. The cuts are the layouts of commits 30d1fab (first), 0bb706a
(second), ecef3e0 (fourth), 384c57f (fifth), 5e67453 (sixth, with the clocked data latch) and
bb0cf93 (seventh, with the lines that move after auto-zero balanced between the mux outputs); the
third kept none of its trials. The pre-gain and offset come from the offset bench at tt without
mismatch, and the access from the macro's checkerboard bench at ss with the extracted slice in
place of the schematic one (the sixth and seventh cuts' from replica_timing), all with RCNT = 3
except the first cut's (RCNT = 0). The sixth cut's pre-gain is lower partly because the bench now
prints it with the clocked stage loading the outputs. The seventh cut's figures come with the
present phase order, which ends auto-zero before the equaliser and the unselected mux turn off.
With it the sixth cut gives 11.0 mV, and of the seventh cut's 4.8 mV about 1 mV comes from azb.

| Extracted figure | First cut | Second cut | Fourth cut | Fifth cut | Sixth cut | Seventh cut |
|---|---|---|---|---|---|---|
| slice height | 79.1 um | 79.1 um | 82.3 um | 68.9 um | 74.9 um | 74.9 um |
| in1, in2 | 7.8, 8.1 fF | 7.6, 8.0 fF | 5.1, 5.3 fF | 5.1, 5.3 fF | 5.1, 5.3 fF | 5.2, 5.3 fF |
| top1, top2 | 4.0, 4.6 fF | 3.4, 4.5 fF | 2.2, 2.3 fF | 2.2, 2.3 fF | 2.2, 2.3 fF | 2.2, 2.3 fF |
| sa_out, sa_outb | 12.5, 12.8 fF | 10.9, 11.2 fF | 5.4, 5.3 fF | 5.5, 5.4 fF | 5.9, 5.8 fF | 5.9, 5.7 fF |
| az, azb, iso | 8.2, 8.4, 5.4 fF | 7.9, 6.7, 7.1 fF | 3.1, 2.4, 4.5 fF | 3.1, 2.4, 4.5 fF | 3.1, 2.4, 4.5 fF | 3.3, 2.4, 4.4 fF |
| dlat | 8.0 fF | 8.4 fF | 5.2 fF | 6.0 fF | 9.3 fF | 9.3 fF |
| rst_n, set_n | 6.3, 6.3 fF | 8.6, 8.5 fF | 8.4, 8.4 fF | 3.4, 3.4 fF | 6.2, 6.5 fF | 6.2, 6.5 fF |
| qb_int, q_int | 9.0, 8.0 fF | 9.6, 7.9 fF | 6.0, 4.4 fF | 4.7, 4.4 fF | 3.9 fF, none (q) | 3.9 fF, none (q) |
| q | 4.9 fF | 10.8 fF | 1.2 fF | 1.8 fF | 3.7 fF | 3.7 fF |
| pre_gain at tt | 1.46 | 2.31 | 3.72 | 3.65 | 2.49 | 2.42 |
| offset at tt without mismatch | 8.5 mV | -1.0 mV | -2.3 mV | -2.6 mV | -0.3 mV | 4.8 mV |
| access at ss in the macro | not run | 4.80 ns | 4.34 ns | 4.09 ns | 3.83 ns | 3.82 ns |

The runs are `runs/sim/2026-12-24_offset_tt_extracted_slice` (first cut),
`_offset_tt_extracted_slice_macro` and `_macro_checker_ss_ff_extracted_slice` (second),
`_macro_checker_ss_extracted_slice_attempt2` (fourth),
`_macro_checker_ss_extracted_slice_attempt4` (fifth, with the wiring of every cut),
`runs/sim/2026-12-25_data_latch_trials` (sixth) and `runs/sim/2026-12-26_az_settle_read.txt`
(seventh).

The macro and offset rows of `signoff/piste_sense.toml` still simulate the schematic slice. The
seventh cut's extraction reads at ss in 3.82 ns in replica_timing, against 4.48 ns for the fifth cut
on the same bench, but with it the macro's checkerboard read takes 4.76 pJ at tt against the
specification's 4.0 pJ, and its offset over 40 samples has a sigma of 2.67 to 4.51 mV over the five
corners when each trial follows a read of 1, but its threshold moves with the reads before it, and
it fails offset_sigma at sf and at ss, 1.08 V, -40 C; its mean is 5.3 to 6.1 mV, so it is not yet
the macro's slice (see `signoff/pending`). The earlier cuts read the checkerboard at ss without a
bit error in 4.80, 4.34 and 4.09 ns, with the former 0.6 ns sequencer delay. In those cuts the
static data latch's nands saw both amplifier outputs above their trip point at sa_en, and the nand
on the losing side sagged until the pair had regenerated (see the design notes), which the clocked
data latch of the sixth cut avoids.

| Ports | Layer | Place |
|---|---|---|
| bl0 blb0 bl1 blb1 d | Metal3 | top edge |
| q | Metal3 | bottom edge |
| pre_n eq_n mux0_n mux1_n wsel0 wsel1 wr_en az azb iso sa_en dlat vdd vss | Metal4 | rails across the slice |

`signoff/sense_slice.toml` holds DRC, LVS and the slice_read row of the extracted slice, and
LVS of the array. LVS compares against `layout/sense_slice.sp`, the blocks of `netlist/` without
their estimated wire loads, which LVS refuses as ideal capacitors. `python -m piste.layout_rules`
measures the latch-up tie distance and the spacing beside wide metal on the array, as the bench
layout_rules of `signoff/piste_sense.toml`.

## Ports

| Port | Direction | Description |
|---|---|---|
| CLK | input | 100 MHz clock, 50% duty cycle, may be held low or high (see Stopped clock) |
| RST_N | input | asynchronous reset of the sequencer, active low |
| CE, WE | input | access and write enables, sampled at the rising clock edge |
| A[4:0] | input | address, A[4:1] selects the row and A[0] the column of each pair |
| D[7:0] | input | write data, sampled at the rising clock edge |
| RCNT[1:0] | input, static | replica cells that pull the replica bitline: 2, 4, 6 or 8 |
| Q[7:0] | output | read data, held until the next read |
| VDDA | supply | every transistor block, and the only supply that read energy counts |
| VDDD | supply | the sequencer and its output buffers |
| VSS | ground | |

The benches run with RCNT = 3 (eight replica cells) and load every Q with 10 fF of wire and a
kit flip-flop D pin. RCNT = 3 is the recommended count. It is the fastest, and a count is
recommended only if its least bitline differential at SA_EN over every corner is at least 30 mV
plus six times the worst corner's offset sigma (30 + 6 x 3.94 = 54 mV with the schematic's
figures). At RCNT = 3 the least differential is far above that (516 mV at ss in the macro's
checkerboard read, runs/ci/2026-12-25_ci_run_4), because the low mux output stops near 0.47 V
and holds about 500 to 600 mV between the mux outputs at SA_EN whatever the count. The
smaller counts only delay SA_EN.

| RCNT | Replica cells | Access at ss | Least differential at SA_EN, ss | Access at ff | Least differential, ff |
|---|---|---|---|---|---|---|
| 0 | 2 | 3.666 ns | 614 mV | 1.851 ns | 828 mV |
| 1 | 4 | 3.548 ns | 604 mV | 1.815 ns | 817 mV |
| 2 | 6 | 3.508 ns | 598 mV | 1.805 ns | 811 mV |
| 3 | 8 | 3.496 ns | 598 mV | 1.800 ns | 812 mV |

The table comes from the schematic (`replica_timing`, runs/sim/2026-12-24_replica_timing_{ss,ff}_rcnt{0,1,2,3}), on the
design before `iso` was made to wait for `sa_en`, which moved the access at ss with RCNT = 0 from
3.67 to 3.57 ns.

## Stopped clock

While the clock is low the bitlines float at VDDA, equalised and tied to BL_MX and BLB_MX, and
every cell that stores 0 on a line leaks it away. At 125 C the lines of a slice reach a floor near
ground (fs) or near 0.25 V (ff) within about 10 us. The first read after such a stop is still
correct, because the cell that stores 1 charges its own bitline while the other stays low, and the
stored 1 dips by 354 mV at fs while it is read. The first cycle after the clock has been held low
for more than 3 us must be idle, so that precharge restores the bitlines before the next access.
With the clock low the sixteen inverters of the eight slices stay biased at their trip points. IDDA
with the clock held high is the average from 200 to 300 ns after the last rising edge, and the
current settles higher afterwards, because after an idle rising edge the replica bitline floats
with its precharge off and leaks down through its detector's trip point. No run has held the clock
high until the current settled, so no settled figure is given.

These runs were made on the design of 2026-12-24. The split at SA_EN in the first read after a stop
is not given, because the data latch and the phase order have changed since and floating_bitline
has not been run again. The later phase orders move edges within an access, not the state the macro
holds while the clock is low.

| Figure at 125 C, schematic, no mismatch | fs, 1.08 V | ff, 1.32 V | Run |
|---|---|---|---|
| Clock-low time after which a read fails | none up to 100 us | none up to 100 us | runs/sim/2026-12-24_floating_bitline_{fs,ff}_125 |
| Dip of the stored 1 in the first read after a stop | 354 mV | 226 mV | runs/sim/2026-12-24_floating_bitline_{fs,ff}_125 |
| IDDA, clock held low | 238 uA | 674 uA | runs/sim/2026-12-24_standby_current_{fs,ff}_125 |
| IDDA, clock held high, 200 to 300 ns after the last rising edge | 0.84 uA | 5.3 uA | runs/sim/2026-12-24_standby_current_{fs,ff}_125 |

## Sequencer tests

The sequencer is simulated in Icarus Verilog (`iverilog -g2012 -Wall`, then `vvp`) by two
testbenches under `rtl/`. `make rtl` compiles both, and each has a target that runs it.

```
make sequencer_bench   # rtl/sequencer_tb.sv, ends with the line failures = N
make sequencer_reset   # rtl/sequencer_reset_tb.sv, ends with the line unknown_outputs = N
```

Each prints one line for every failed check ahead of its figure line and writes its log to
`build/rtl/`. A target exits non-zero when compilation or simulation fails or when the log does
not hold exactly one figure line. The figure itself is judged by the benches sequencer_bench and
sequencer_reset of `signoff/piste_sense.toml`, which run these targets for the rows
sequencer_function and sequencer_reset.

### Testbench

`sequencer_tb.sv` connects the sequencer to eight instances of the read column model, one for
each data bit with RCNT = 3, and to a 32 x 8 array held in the bench. While `wr_req` is high the
array stores `d_q` at `a_q`, and each column reads its bit of the word at `a_q`. The macro has one
replica, so the done latch of the first column drives the sequencer's `done`. The clock runs at
100 MHz. CE, WE, A and D are driven 1 ns after the falling edge and made unknown 1 ns after the
rising edge, so that any use of them away from the rising edge shows as an unknown output. A read
drives D with the complement of the addressed word.

The requests expected in each phase are listed below.

| Phase | pre_req | lat_req | wr_req | rd_req | wl_req | az_req |
|---|---|---|---|---|---|---|---|
| read, clock high | 0 | 0 | 0 | 1 | 1 | 0 |
| write, clock high | 0 | 1 | 1 | 0 | 1 | 0 |
| idle, clock high | 0 | 1 | 0 | 0 | 0 | 0 |
| clock low | 0 | 0 | 0 | 0 | 0 | 1 |
| clock low after an access without RBL_DONE | 1 | 0 | 0 | 0 | 0 | 1 |
| reset, and until the first falling edge after its release | 1 | 0 | 0 | 0 | 0 | 1 |

The cases run in this order.

| Case | Cycles |
|---|---|
| reset released with the clock high | reset asserted with the clock low and a write offered during it, release 2.3 ns after a rising edge, then a read at the first rising edge after the falling one |
| reads | eight words as loaded, all 32 words after they are written, and all 32 again at the end |
| idle cycles | CE low with WE, A and D unknown, three in a row and single ones between reads and writes |
| writes | every word, followed by an idle cycle |
| write then read of one word | four words, each read in the cycle after its write, with 00 and ff among the data |
| both columns of a pair | words 20, 21, 20, then 9 and 8, then 26 and 27 written and read back to back |
| withheld rbl_done | four reads and one write whose `rbl_done` is forced low in every column, each followed by checked reads |
| reset released with the clock low | reset asserted 2.3 ns into a read, a write offered during reset and another at the first rising edge after release, then reads of both words |

The array is loaded, and first written, with the two words of each pair as complements of each
other, so a read of one column after the other turns every bit of Q. The following checks are made, and each failed one is counted.

- The requests 1 ps after every clock edge, in the middle of each phase, 2 ps before the next edge
  and 1 ps after reset is asserted equal the table above.
- No output of the sequencer or of the columns (`done`, Q) is unknown at any of these samples.
- The requests, `a_q` and `d_q` change only at a clock edge or when reset is asserted.
- `az_req` and `wl_req` are never high together, nor `pre_req` and `wl_req`. `rd_req` is never
  high with `wr_req` or `lat_req`, and neither `rd_req` nor `wr_req` is high without `wl_req`.
- After the rising edge of an access `a_q` and `d_q` equal the sampled A and D, and in any other
  cycle they hold.
- Before the falling edge `done` is high in every access whose replica was not withheld, and
  `done` and every `rbl_done` are low in the others. The addressed word holds the data last
  written to it, and in a read Q equals that word.
- In the low phase `done` and every `rbl_done` are low, and Q holds until the next rising edge.
- Q changes only in a read whose `done` has risen.

A case that made no check, a run in which no check was made and a run that reaches 400 cycles
each count as a failure as well.

### Reset test

`sequencer_reset_tb.sv` holds 68 sequencers, each simulated from power-up with its own inputs.
In 4 of them every input, `done` and RST_N are unknown until reset is first asserted. WE, A, D
and `done` stay unknown throughout, and CE is unknown from 1 ns before each assertion of reset
until 1 ns after the first falling edge that follows its release, and low otherwise. The other 64 hold CE, WE, `done` and A and D together at each combination of
levels. For every set of inputs reset is asserted with the clock low or high and released with it
low or high, and asserted and released a second time at the other levels. From the first
assertion to the end of the run (185 ns) the outputs are sampled every 500 ps, 1 ps after every
clock edge and every edge of RST_N, and 1 fs after any change of an output. Every sample in which
`a_q`, `d_q` or a request has an unknown or floating bit counts one in `unknown_outputs`, and a
run without a sample counts one.

## Tools

The IHP SG13G2 PDK under `$PDK_ROOT`, ngspice 45 with d_cosim, Icarus Verilog, GNU make and
Python 3 with the packages in `requirements.txt` (installed into `build/venv`), among them
spicelib, whose RawRead reads ngspice's raw files for the measures. The project is
signed off by `signoff`, the sign-off command installed on the machine: `signoff run
signoff/piste_sense.toml` judges every row of the specification, and only its last line
SIGNOFF PASS means signed off. SIGNOFF OPEN means that everything that failed is listed in
`signoff/pending`.
