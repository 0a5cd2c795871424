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
on the design of 2026-12-24. No layout is extracted yet and the model is not built. Each run is
recorded under `runs/` with the command that made it, and `runs/ci/` holds the table of the whole
CI run. Rows not met, and every part not built
yet, are listed in `signoff/pending`.

| Row | Limit | Worst measured | Corner | Source | Run |
|---|---|---|---|---|---|
| Pattern read, bit errors (pattern_read) | 0 at tt | 0 | tt | schematic | runs/sim/2026-12-24_macro_pattern_tt |
| Checkerboard read, bit errors (checkerboard_read) | 0 at every corner | 0 | every corner | schematic | runs/sim/2026-12-24_macro_checker_{tt,ss,ff,sf,fs} |
| Inverse checkerboard read, bit errors (inverse_read) | 0 at every corner | 0 | every corner | schematic | runs/sim/2026-12-24_macro_inverse_{tt,ss,ff,sf,fs} |
| Clock-to-data access (access_time) | at most 4.0 ns at ss | 3.67 ns | ss | schematic | runs/sim/2026-12-24_macro_checker_ss |
| Bitline differential at SA_EN (bitline_differential) | at least 30 mV | 617 mV | ss | schematic | runs/sim/2026-12-24_macro_checker_ss |
| Read energy from VDDA per read at 100 MHz (read_energy) | at most 4.0 pJ at tt | 3.69 pJ | tt | schematic | runs/sim/2026-12-24_macro_checker_tt |
| Offset sigma after auto-zero, 40 samples (offset_sigma) | at most 5 mV at every corner | 8.04 mV (5.59 to 8.04 mV over the five corners), pending | ff | schematic | runs/ci/2026-12-24_ci_run |
| Offset sigma at typical (offset_sigma_typical) | at most 5 mV at tt | 6.89 mV, pending | tt | schematic | runs/mc/seed0_n40 |
| Conventional latch offset sigma (latch_offset_sigma, stretch) | no limit | 9.65 mV | tt | schematic | runs/mc/seed0_n40 |
| Offset sigma ratio (goal offset_sigma_ratio) | at most 0.5 | 0.71, pending | tt | schematic | runs/mc/seed0_n40 |
| Offset sigma, stretch (offset_sigma_3mv) | at most 3 mV at every corner | 8.04 mV | ff | schematic | runs/ci/2026-12-24_ci_run |
| Auto-zero settled, slow and cold (az_settling) | at most 2 mV at ss, -40 C | 0.66 mV | ss, -40 C | schematic | runs/sim/2026-12-24_az_settle_ss_m40 |
| Auto-zero settled from power-up and both latched states (az_startup) | at most 2 mV | 0.034 mV | ss | schematic | runs/sim/2026-12-24_az_settle_{tt,ss,ff,sf,fs} |
| Phase margin of the auto-zero loop (az_stability) | at least 45 deg | 93.9 deg | ff | schematic | runs/sim/2026-12-24_az_loop_{tt,ss,ff,sf,fs} |
| Boost of the auto-zero line in the one-slice bench (az_boost_one_slice, own row) | at most 200 mV | 176 mV | ss | schematic | runs/sim/2026-12-24_az_settle_ss |
| Model access time against transistors (model_agreement) | at most 10% | not built, pending |  |  |  |
| SA_EN delay saving at 1e-9 (saen_saving, stretch) | at least 25% at tt | not built |  |  |  |
| Sequencer testbench failures (sequencer_function) | 0 | not built, pending |  |  |  |
| Sequencer outputs unknown after reset (sequencer_reset) | 0 | not built, pending |  |  |  |
| Stock flow routing violations (flow_routed) | 0 | not built, pending |  |  |  |
| Stock flow setup slack (flow_setup_slack) | at least 0 ns | not built, pending |  |  |  |
| Stock flow hold slack (flow_hold_slack) | at least 0 ns | not built, pending |  |  |  |
| Latch-up tie distance (latchup_tie_distance) | at most 20 um | no layout, pending |  |  |  |
| Spacing beside wide metal (wide_metal_spacing) | 0 violations | no layout, pending |  |  |  |

The sense amplifier (`sense_amp`) and the conventional latch it is compared with (`latch_sa`)
both have a total MOS gate area of 1.61 um2 (1.612 and 1.616 um2, the sum of W x L).

## Use

```
make typ      # checkerboard, inverse checkerboard and LFSR pattern at typical
make check    # build from source, the Python tests, and signoff run on every configuration
```

`make mc SEED=7 N=40` compares the auto-zeroed amplifier with the conventional latch at typical
and records the samples, both sigmas, their ratio and a histogram under `runs/mc/`.
`make signoff` runs the sign-off alone.

## Ports

| Port | Direction | Description |
|---|---|---|
| CLK | input | 100 MHz clock, 50% duty cycle |
| RST_N | input | asynchronous reset of the sequencer, active low |
| CE, WE | input | access and write enables, sampled at the rising clock edge |
| A[4:0] | input | address, A[4:1] selects the row and A[0] the column of each pair |
| D[7:0] | input | write data, sampled at the rising clock edge |
| RCNT[1:0] | input, static | replica cells that pull the replica bitline: 2, 4, 6 or 8 |
| Q[7:0] | output | read data, held until the next read |
| VDDA | supply | every transistor block, and the only supply that read energy counts |
| VDDD | supply | the sequencer and its output buffers |
| VSS | ground | |

The benches run with RCNT = 0 (two replica cells) and load every Q with 10 fF of wire and a kit
flip-flop D pin.

## Tools

The IHP SG13G2 PDK under `$PDK_ROOT`, ngspice 45 with d_cosim, Icarus Verilog, GNU make and
Python 3 with the packages in `requirements.txt` (installed into `build/venv`). The project is
signed off by `signoff`, the sign-off command installed on the machine: `signoff run
signoff/piste_sense.toml` judges every row of the specification, and only its last line
SIGNOFF PASS means signed off. SIGNOFF OPEN means that everything that failed is listed in
`signoff/pending`.
