`timescale 1ps/1fs

// Real-number model of one read column: a bitline pair behind the mux, its sense slice, the
// replica bitline that times sa_en, and the phase driver's delays between them.
module read_column #(
  parameter real SUPPLY_V         = 1.2,
  parameter real WORDLINE_NS      = 1.0,    // wl_req to the word line at half supply
  parameter real CELL_CURRENT_UA  = 20.0,   // read current of one cell at a full bitline
  parameter real BITLINE_FF       = 25.0,   // bitline, mux and coupling plate seen by the cell
  parameter real SPLIT_LIMIT_MV   = 1200.0, // split at the mux output once the mux side has shared
  parameter real MUX_LAG_NS       = 0.0,    // word line to the first split at the mux output
  parameter real WORDLINE_RISE_NS = 0.0,    // the cell current ramps up over this time
  parameter real REPLICA_FIXED_NS = 0.2,    // detector and done latch
  parameter real REPLICA_SLOPE_NS = 1.6,    // replica charge over one replica cell's current
  parameter real SAEN_NS          = 0.2,    // rbl_done to sa_en at half supply
  parameter real COUPLING         = 0.7,    // coupling capacitor against the amplifier input
  parameter real PRE_GAIN         = 5.0,    // amplifier output split over its input split
  parameter real OUTPUT_LIMIT_MV  = 1200.0, // pre-amplified split at sa_en, at most
  parameter real OFFSET_MV        = 0.0,    // input-referred offset, at the bitline
  parameter real REGEN_TAU_NS     = 0.1,    // growth time constant of the latched pair
  parameter real LATCH_NS         = 0.3     // sa_en to q from the largest pre-amplified split
) (
  input  logic       az_req,
  input  logic       wl_req,
  input  logic       rd_req,
  input  logic [1:0] rcnt,
  input  logic       stored,
  output logic       rbl_done,
  output logic       done,
  output logic       q
);

  localparam real NS = 1000.0;

  real wordline_at, saen_at, split_mv, differential_mv, amplified_mv, regen_ns;
  int  replica_cells;
  bit  decision;

  initial begin
    rbl_done = 1'b0;
    done = 1'b0;
    q = 1'b0;
  end

  // replica cells follow rcnt: 2, 4, 6 or 8
  assign replica_cells = 2 * (rcnt + 1);

  function automatic real replica_ns(int cells);
    return REPLICA_FIXED_NS + REPLICA_SLOPE_NS / cells;
  endfunction

  // The cell current charges the bitline capacitance, ramping up with the word line, and the
  // split at the mux output levels off as the mux side shares it: C dV/dt = I r(t) (1 - V / V_limit).
  function automatic real split_at(real open_ns);
    real charging_ns;
    charging_ns = open_ns - MUX_LAG_NS;
    if (charging_ns <= 0.0) return 0.0;
    if (WORDLINE_RISE_NS > 0.0)
      charging_ns = charging_ns < WORDLINE_RISE_NS ? charging_ns * charging_ns / (2.0 * WORDLINE_RISE_NS)
                                                  : charging_ns - WORDLINE_RISE_NS / 2.0;
    return SPLIT_LIMIT_MV * (1.0 - $exp(-CELL_CURRENT_UA * 1000.0 * charging_ns / (BITLINE_FF * SPLIT_LIMIT_MV)));
  endfunction

  // a smaller pre-amplified split costs exponential growth up to the largest one
  function automatic real regeneration_ns(real start_mv);
    real ratio;
    ratio = OUTPUT_LIMIT_MV / (start_mv > 1e-3 ? start_mv : 1e-3);
    return ratio > 1.0 ? REGEN_TAU_NS * $ln(ratio) : 0.0;
  endfunction

  // done latch, set by the replica in an access and cleared while az_req is high
  always @(rbl_done, wl_req, az_req)
    if (az_req)
      done = 1'b0;
    else if (rbl_done && wl_req)
      done = 1'b1;

  // an access opens the word line and the replica word line together
  always @(posedge wl_req) begin : access
    wordline_at = $realtime + WORDLINE_NS * NS;
    #(WORDLINE_NS * NS + replica_ns(replica_cells) * NS);
    if (wl_req) rbl_done = 1'b1;
  end

  always @(negedge wl_req) begin
    disable access;
    rbl_done = 1'b0;
  end

  // A read fires sa_en after the replica. The split is bl_mx less blb_mx, so a stored 1
  // discharges blb, and the offset adds to it before the pair decides.
  always @(posedge done) begin
    if (rd_req) begin
      #(SAEN_NS * NS);
      saen_at = $realtime;
      split_mv = split_at((saen_at - wordline_at) / NS);
      differential_mv = (stored ? 1.0 : -1.0) * split_mv + OFFSET_MV;
      decision = differential_mv > 0.0;
      amplified_mv = PRE_GAIN * COUPLING * (decision ? differential_mv : -differential_mv);
      regen_ns = regeneration_ns(amplified_mv);
      #((regen_ns + LATCH_NS) * NS);
      q = decision;
    end
  end

endmodule
