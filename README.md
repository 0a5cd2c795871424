# piste-sense

piste-sense is a 256-bit SRAM read macro (32 words of 8 bits, a 16 x 16 array of 6T cells) on
IHP SG13G2 for an automotive microcontroller. Every transistor is an sg13_lv device on one
1.2 V supply, specified from 1.08 to 1.32 V and from -40 to 125 C, and a read is correct within
4 ns of the rising clock edge at the slow corner (1.08 V, 125 C) from a 100 MHz clock.

Each of the eight sense slices senses with an auto-zeroed, pre-amplifying inverter pair behind
two cap_cmim coupling capacitors. While the clock is low both inverters are shorted to their trip
points, so the capacitors store each inverter's offset against the released bitlines. During the
read the pair amplifies the bitline droop, and at SA_EN it is cross-coupled and latches. SA_EN is
timed by a replica bitline, and a synthesisable SystemVerilog sequencer, simulated in ngspice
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

Every figure below comes from the schematic netlists in `netlist/` simulated by `signoff sim`
on the design of 2026-12-24, except the last three rows, which come from the drawn sense slice.
The macro benches still simulate the schematic slice, and the model is not built. The rows of
the specification name the whole CI run of the design as it stands, in which `iso` falls only once
`sa_en` has risen. Each run is recorded under `runs/` with the command that made it. Rows not met, and every part not built
yet, are listed in `signoff/pending`.

| Row | Limit | Worst measured | Corner | Source | Run |
|---|---|---|---|---|---|
| Pattern read, bit errors (pattern_read) | 0 at tt | 0 | tt | schematic | runs/ci/2026-12-24_ci_run_2 |
| Checkerboard read, bit errors (checkerboard_read) | 0 at every corner | 0 | every corner | schematic | runs/ci/2026-12-24_ci_run_2 |
| Inverse checkerboard read, bit errors (inverse_read) | 0 at every corner | 0 | every corner | schematic | runs/ci/2026-12-24_ci_run_2 |
| Clock-to-data access (access_time) | at most 4.0 ns at ss | 3.52 ns | ss | schematic | runs/ci/2026-12-24_ci_run_2 |
| Bitline differential at SA_EN (bitline_differential) | at least 30 mV | 544 mV | ss | schematic | runs/ci/2026-12-24_ci_run_2 |
| Read energy from VDDA per read at 100 MHz (read_energy) | at most 4.0 pJ at tt | 3.69 pJ | tt | schematic | runs/ci/2026-12-24_ci_run_2 |
| Offset sigma after auto-zero, 40 samples (offset_sigma) | at most 5 mV at every corner | 3.23 mV (1.92 to 3.23 mV over the five corners) | sf | schematic | runs/ci/2026-12-24_ci_run_2 |
| Offset sigma at typical (offset_sigma_typical) | at most 5 mV at tt | 2.01 mV | tt | schematic | runs/ci/2026-12-24_ci_run_2 |
| Conventional latch offset sigma (latch_offset_sigma, stretch) | no limit | 9.79 mV | tt | schematic | runs/ci/2026-12-24_ci_run_2 |
| Offset sigma ratio (goal offset_sigma_ratio) | at most 0.5 | 0.20 (2.01 against 9.79 mV) | tt | schematic | runs/ci/2026-12-24_ci_run_2 |
| Offset sigma, stretch (offset_sigma_3mv) | at most 3 mV at every corner | 3.23 mV, missed at sf (1.92 to 2.16 mV elsewhere) | sf | schematic | runs/ci/2026-12-24_ci_run_2 |
| Auto-zero settled, slow and cold (az_settling) | at most 2 mV at ss, -40 C | 0.10 mV | ss, -40 C | schematic | runs/ci/2026-12-24_ci_run_2 |
| Auto-zero settled from power-up and both latched states (az_startup) | at most 2 mV | 0.019 mV | ss | schematic | runs/ci/2026-12-24_ci_run_2 |
| Phase margin of the auto-zero loop (az_stability) | at least 45 deg | 93.9 deg | ff | schematic | runs/ci/2026-12-24_ci_run_2 |
| Boost of the auto-zero line in the one-slice bench (az_boost_one_slice, own row) | at most 200 mV | 176 mV | ss | schematic | runs/ci/2026-12-24_ci_run_2 |
| Model access time against transistors (model_agreement) | at most 10% | not built, pending |  |  |  |
| SA_EN delay saving at 1e-9 (saen_saving, stretch) | at least 25% at tt | not built |  |  |  |
| Sequencer testbench failures (sequencer_function) | 0 | not built, pending |  |  |  |
| Sequencer outputs unknown after reset (sequencer_reset) | 0 | not built, pending |  |  |  |
| Stock flow routing violations (flow_routed) | 0 | not built, pending |  |  |  |
| Stock flow setup slack (flow_setup_slack) | at least 0 ns | not built, pending |  |  |  |
| Stock flow hold slack (flow_hold_slack) | at least 0 ns | not built, pending |  |  |  |
| Latch-up tie distance (latchup_tie_distance) | at most 20 um | 5.755 um | tt | layout, three abutted slices | runs/sim/2026-12-24_layout_rules_tt |
| Spacing beside wide metal (wide_metal_spacing) | 0 violations | 0 | tt | layout, three abutted slices | runs/sim/2026-12-24_layout_rules_tt |
| Drawn slice reads 0 and 1 from both columns, bit errors (slice_read in `signoff/sense_slice.toml`) | 0 at every corner | 0 | every corner | extracted layout | runs/sim/2026-12-24_slice_read_corners_signoff |

The sense amplifier (`sense_amp`) and the conventional latch it is compared with (`latch_sa`)
both have a total MOS gate area of 1.61 um2 (1.612 and 1.616 um2, the sum of W x L).

## Use

```
make typ      # checkerboard, inverse checkerboard and LFSR pattern at typical
make check    # build from source, the Python tests, and signoff run on every configuration
```

`make mc SEED=7 N=40` compares the auto-zeroed amplifier with the conventional latch at typical
and records the samples, both sigmas, their ratio and a histogram under `runs/mc/`.
`make signoff` runs the sign-off alone, and `make layout` draws the sense slice (see Layout).

## Layout

The sense slice is drawn by `layout/sense_slice.py` (`make layout`) with the kit's SG13_dev
PCells, placed from one table in the script. It writes `build/gds/sense_slice.gds` and
`build/gds/sense_array.gds`, in which three slices abut for the checks of abutment. The slice is
6.4 um wide, the pitch of two bitcell columns, and 79.1 um tall. Its rows run from the bitline end
in this order: write select and write driver, precharge and mux, the amplifier's nMOS rows, its
pMOS rows, and the data latch. Every source, drain and gate reaches a vertical Metal3 trunk of its
net through a Metal2 stub, and the control lines and supplies cross the slice on Metal4 rails that
join the next slice by abutment.

The amplifier is mirror-symmetric about the centre of the slice, with shorted dummies at both
ends of its matched rows. The two coupling capacitors (3.6 x 3.6 um) are stacked over the
amplifier, with the isolation row midway between them so that both top plates have trunks of
about equal length. The iso, az and azb lines each have one rail under each capacitor at the same
distance from the middle of the pair, so that an edge of these lines kicks both bottom plates
alike. A kick on one plate alone after the auto-zero phase would read as an offset. The sa_en
rail lies midway between the two cross-coupling rows. The pMOS of each amplifier inverter is
drawn as two parallel 0.8 um devices, which LVS merges.

The Metal3 tracks keep each inverter's input away from its own output, because any capacitance
between them is multiplied by the inverter's gain. Across the amplifier they run as follows,
from the left edge to the centre, and mirrored on the right.

| Tracks | Amplifier rows | Data latch rows |
|---|---|---|
| 2 and 11 | top1, top2 | rst_n, set_n |
| 3 and 10 | in1, in2 | qb_int, q_int |
| 4 and 9 | iso, sa_en and vss on both | q on both |
| 5 and 8 | sa_outb, sa_out | sa_outb, sa_out |
| 6 and 7 | azb, az | dlat on both |

The vss pieces fill the rest of tracks 4 and 9 along the inputs. The iso, sa_en, dlat and q
lines have a trunk on each side, so their edges reach both inputs or both outputs alike. The two
q trunks are joined under the bottom tie. The az and azb trunks have no mirror track left, so
azb runs beside sa_outb and az beside sa_out. This costs some offset, which the figures below
include.

The extraction of the slice (`signoff extract signoff/sense_slice.toml sense_slice`, capacitance
only) has the following couplings, summed per pair of nets from `build/extracted/sense_slice.spice`. The offset figures
come from the offset bench at tt, with RCNT = 3 for the last column
(`runs/sim/2026-12-24_offset_tt_extracted_slice_tracks`, `_tracks_mc8` and `_macro`).

| Extracted figure | First cut | Second cut, RCNT = 0 | Second cut, RCNT = 3 |
|---|---|---|---|
| in1 to sa_outb, in2 to sa_out | 3.38, 3.35 fF | 0.26, 0.37 fF | same |
| sa_out to set_n, sa_outb to rst_n | 3.10, 3.10 fF | 0.34, 0.34 fF | same |
| sa_out to sa_en, sa_outb to sa_en | 1.65, 0.23 fF | 0.33, 0.34 fF | same |
| sa_out to dlat, sa_outb to dlat | 0.14, 2.49 fF | 2.52, 2.52 fF | same |
| bl_mx to blb_mx | 3.41 fF | 3.41 fF | same |
| total on sa_out, sa_outb | 12.5, 12.8 fF | 10.9, 11.2 fF | same |
| total on in1, in2 | 7.8, 8.1 fF | 7.6, 8.0 fF | same |
| pre_gain at tt | 1.46 | 1.81 | 2.31 |
| offset at tt, no mismatch | 8.5 mV | -2.5 mV | -1.0 mV |
| offset sigma at tt, eight samples | not run | 6.6 mV | 2.5 mV |

The schematic gives a pre_gain of 4.5 on the same bench. The loss comes from the total
capacitance on each inverter's input and output, which the trunks set: with one device to a row
on the 6.4 um pitch, each trunk crosses every row from the auto-zero switches to the inverter
pMOS. A third cut that moved the data latch's input devices beside the pair shortened the
outputs but loaded the inputs, and was not kept (see the design notes).

The macro and offset rows still simulate the schematic slice. With the extraction in its place the
checkerboard bench read without error at ss and ff, but the access at ss was 4.80 ns against the
specification's 4.0 ns, because sa_en to Q took 1.6 to 1.9 ns against about 0.73 ns on the
schematic (`runs/sim/2026-12-24_macro_checker_ss_ff_extracted_slice`, extracted slice). Besides
the outputs, the q trunk carries 10.8 fF and the az, azb, iso and dlat lines 6.7 to 8.4 fF in each
slice, where the macro netlist estimates 1.28 fF a slice for each control line.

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
plus six times the worst corner's offset sigma (30 + 6 x 3.23 = 49 mV with the schematic's
figures). At RCNT = 3 the least differential is far above that, because the low mux output stops
near 0.47 V and holds about 600 mV between the mux outputs at SA_EN whatever the count. The
smaller counts only delay SA_EN.

| RCNT | Replica cells | Access at ss | Least differential at SA_EN, ss | Access at ff | Least differential, ff |
|---|---|---|---|---|---|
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
correct, because the cell that stores 1 charges its own bitline while the other stays low, but
its split at SA_EN falls to 72 mV at fs and the stored 1 dips by 354 mV while it is read. After
3 us the split is still 138 mV and the dip 31 mV. The first cycle after the clock has been held
low for more than 3 us must therefore be idle, so that precharge restores the bitlines before
the next access. With the clock low the sixteen inverters of the eight slices stay biased at
their trip points, and with it high the macro draws only leakage. These runs were made before
the two changes of phase order. The later one starts precharge up to 0.5 ns later in a read,
which still turns it on 1.33 ns before the clock falls and leaves 4.26 ns of it in all at ss
and -40 C (`runs/sim/2026-12-24_phase_sequence_review_u4`). Neither changes the clock-low state.

| Figure at 125 C, schematic, no mismatch | fs, 1.08 V | ff, 1.32 V | Run |
|---|---|---|---|
| Clock-low time after which a read fails | none up to 100 us | none up to 100 us | runs/sim/2026-12-24_floating_bitline_{fs,ff}_125 |
| Least split at SA_EN in the first read after a stop | 72 mV | 323 mV | runs/sim/2026-12-24_floating_bitline_{fs,ff}_125 |
| Dip of the stored 1 in that read | 354 mV | 226 mV | runs/sim/2026-12-24_floating_bitline_{fs,ff}_125 |
| IDDA, clock held low | 238 uA | 674 uA | runs/sim/2026-12-24_standby_current_{fs,ff}_125 |
| IDDA, clock held high | 0.84 uA | 5.3 uA | runs/sim/2026-12-24_standby_current_{fs,ff}_125 |

## Tools

The IHP SG13G2 PDK under `$PDK_ROOT`, ngspice 45 with d_cosim, Icarus Verilog, GNU make and
Python 3 with the packages in `requirements.txt` (installed into `build/venv`). The project is
signed off by `signoff`, the sign-off command installed on the machine: `signoff run
signoff/piste_sense.toml` judges every row of the specification, and only its last line
SIGNOFF PASS means signed off. SIGNOFF OPEN means that everything that failed is listed in
`signoff/pending`.
