`timescale 1ps/1fs

// Access time of the model over the reads of the transistor bench that it is compared with:
// clock rising at 5 ns + k 10 ns, reset released at 7 ns, reads at 15, 25, 35 and 45 ns of
// 0, 1, 0 and 1, q starting at 0.
module read_column_access #(
  parameter real SUPPLY_V         = 1.2,
  parameter real WORDLINE_NS      = 1.0,
  parameter real CELL_CURRENT_UA  = 20.0,
  parameter real BITLINE_FF       = 25.0,
  parameter real SPLIT_LIMIT_MV   = 1200.0,
  parameter real MUX_LAG_NS       = 0.0,
  parameter real WORDLINE_RISE_NS = 0.0,
  parameter real REPLICA_FIXED_NS = 0.2,
  parameter real REPLICA_SLOPE_NS = 1.6,
  parameter real SAEN_NS          = 0.2,
  parameter real COUPLING         = 0.7,
  parameter real PRE_GAIN         = 5.0,
  parameter real OUTPUT_LIMIT_MV  = 1200.0,
  parameter real OFFSET_MV        = 0.0,
  parameter real REGEN_TAU_NS     = 0.1,
  parameter real LATCH_NS         = 0.3,
  parameter int  RCNT             = 3
);

  logic clk = 1'b0, rst_n = 1'b0, ce = 1'b0, stored = 1'b0;
  logic done, rbl_done, q;
  logic [4:0] a_q;
  logic [7:0] d_q;
  logic az_req, wl_req, rd_req, wr_req, lat_req, pre_req;
  real  edge_at, access_ns, worst_ns, least_split_mv;
  int   reads;

  sequencer core (
    .clk, .rst_n, .ce, .we(1'b0), .a(5'd0), .d(8'd0), .done,
    .a_q, .d_q, .az_req, .wl_req, .rd_req, .wr_req, .lat_req, .pre_req
  );

  read_column #(
    .SUPPLY_V(SUPPLY_V), .WORDLINE_NS(WORDLINE_NS), .CELL_CURRENT_UA(CELL_CURRENT_UA),
    .BITLINE_FF(BITLINE_FF), .SPLIT_LIMIT_MV(SPLIT_LIMIT_MV), .MUX_LAG_NS(MUX_LAG_NS),
    .WORDLINE_RISE_NS(WORDLINE_RISE_NS),
    .REPLICA_FIXED_NS(REPLICA_FIXED_NS), .REPLICA_SLOPE_NS(REPLICA_SLOPE_NS), .SAEN_NS(SAEN_NS),
    .COUPLING(COUPLING), .PRE_GAIN(PRE_GAIN), .OUTPUT_LIMIT_MV(OUTPUT_LIMIT_MV),
    .OFFSET_MV(OFFSET_MV), .REGEN_TAU_NS(REGEN_TAU_NS), .LATCH_NS(LATCH_NS)
  ) column (
    .az_req, .wl_req, .rd_req, .rcnt(2'(RCNT)), .stored, .rbl_done, .done, .q
  );

  always #5000 clk = ~clk;

  initial begin
    worst_ns = 0.0;
    least_split_mv = 1.0e9;
    reads = 0;
    #7000 rst_n = 1'b1;
    #4000 ce = 1'b1;
    repeat (4) begin
      @(posedge clk);
      edge_at = $realtime;
      if ($realtime > 20000.0) begin
        @(q);
        access_ns = ($realtime - edge_at) / 1000.0;
        worst_ns = access_ns > worst_ns ? access_ns : worst_ns;
        least_split_mv = column.split_mv < least_split_mv ? column.split_mv : least_split_mv;
        reads = reads + 1;
        if (q !== stored) $display("error: read at %0.2f ns gave %b", edge_at / 1000.0, q);
      end
      #4000 stored = ~stored;
    end
    #10000;
    if (reads != 3) $display("error: %0d reads changed q, where 3 were expected", reads);
    else begin
      $display("access_ns = %0.6f", worst_ns);
      $display("bl_diff_mv = %0.6f", least_split_mv);
    end
    $finish;
  end

  initial begin
    #200000 $display("error: the access bench ran out of time");
    $finish;
  end

endmodule
