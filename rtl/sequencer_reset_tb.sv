`timescale 1ps/1fs

module sequencer_reset_tb;

  localparam real HALF_PS = 5000.0;
  localparam int  SETS = 17;
  localparam int  RUNS = 4 * SETS;
  localparam int  CYCLES = 18;

  logic clk = 1'b0;
  int   unknown_outputs, samples, cycles;
  bit   finished;

  always #(HALF_PS) clk = ~clk;

  // $isunknown misreads a concatenation in this Icarus, so the reduction is used instead
  function automatic bit unknown(input logic [15:0] value);
    return (^value) === 1'bx;
  endfunction

  // Every run is its own sequencer from power-up. Set 0 holds every input at x through reset
  // and the cycle before accesses are allowed, and sets 1 to 16 hold ce, we, done and the
  // address and data at each combination of levels. Runs differ in the clock level at which
  // reset is asserted and released, and assert it a second time at the other level.
  for (genvar run = 0; run < RUNS; run++) begin : runs
    localparam int SET = run / 4;
    localparam bit ASSERT_HIGH = run % 2;
    localparam bit RELEASE_HIGH = (run / 2) % 2;
    localparam real FIRST_ASSERT = ASSERT_HIGH ? 7300.0 : 2300.0;
    localparam real FIRST_RELEASE = RELEASE_HIGH ? 27300.0 : 32300.0;
    localparam real SECOND_ASSERT = ASSERT_HIGH ? 82300.0 : 87300.0;
    localparam real SECOND_RELEASE = RELEASE_HIGH ? 122300.0 : 117300.0;

    logic       rst_n, ce, we, done;
    logic [4:0] a, a_q;
    logic [7:0] d, d_q;
    logic       az_req, wl_req, rd_req, wr_req, lat_req, pre_req;
    bit         armed;

    sequencer dut (
      .clk, .rst_n, .ce, .we, .a, .d, .done,
      .a_q, .d_q, .az_req, .wl_req, .rd_req, .wr_req, .lat_req, .pre_req
    );

    function automatic string inputs();
      if (SET == 0) return "inputs at x";
      return $sformatf("ce %0d we %0d done %0d a and d all %0d", (SET - 1) % 2,
                       ((SET - 1) / 2) % 2, ((SET - 1) / 4) % 2, ((SET - 1) / 8) % 2);
    endfunction

    task automatic sample(input string when);
      string names;
      samples++;
      names = "";
      if (unknown(a_q)) names = {names, " a_q"};
      if (unknown(d_q)) names = {names, " d_q"};
      if (unknown(az_req)) names = {names, " az_req"};
      if (unknown(wl_req)) names = {names, " wl_req"};
      if (unknown(rd_req)) names = {names, " rd_req"};
      if (unknown(wr_req)) names = {names, " wr_req"};
      if (unknown(lat_req)) names = {names, " lat_req"};
      if (unknown(pre_req)) names = {names, " pre_req"};
      if (names != "") begin
        unknown_outputs++;
        $display("FAIL at %0.3f ns, %s, reset asserted with the clock %s and released with it %s, %s:%s",
                 $realtime / 1000.0, inputs(), ASSERT_HIGH ? "high" : "low",
                 RELEASE_HIGH ? "high" : "low", when, names);
      end
    endtask

    // inputs
    initial begin
      if (SET == 0) begin
        {rst_n, ce, we, a, d, done} = 'x;
      end else begin
        rst_n = 1'b1;
        {ce, we, done} = {((SET - 1) % 2) != 0, ((SET - 1) / 2) % 2 != 0, ((SET - 1) / 4) % 2 != 0};
        a = ((SET - 1) / 8) % 2 != 0 ? 5'h1f : 5'h00;
        d = ((SET - 1) / 8) % 2 != 0 ? 8'hff : 8'h00;
      end

      #(FIRST_ASSERT) rst_n = 1'b0;
      #(FIRST_RELEASE - FIRST_ASSERT) rst_n = 1'b1;
      if (SET == 0) begin
        @(negedge clk);
        #1000 ce = 1'b0;
      end

      #(SECOND_ASSERT - 1000.0 - $realtime);
      if (SET == 0) ce = 1'bx;
      #1000 rst_n = 1'b0;
      #(SECOND_RELEASE - SECOND_ASSERT) rst_n = 1'b1;
      if (SET == 0) begin
        @(negedge clk);
        #1000 ce = 1'b0;
      end
    end

    // samples
    always @(negedge rst_n) begin
      armed = 1'b1;
      #1 sample("just after reset was asserted");
    end

    always @(posedge rst_n) begin
      #1 if (armed) sample("just after reset was released");
    end

    always @(clk) begin
      #1 if (armed) sample(clk ? "after a rising edge" : "after a falling edge");
    end

    initial begin
      #250;
      forever begin
        if (armed) sample(clk ? "with the clock high" : "with the clock low");
        #500;
      end
    end

    // sampled a femtosecond later, so the reset of one register before the other in the same
    // step is not read as an unknown output
    always @(a_q, d_q, az_req, wl_req, rd_req, wr_req, lat_req, pre_req)
      if (armed) #0.001 sample("at a change of an output");
  end

  always @(posedge clk) begin
    cycles++;
    if (cycles > CYCLES && !finished) begin
      finished = 1'b1;
      if (samples == 0) begin
        unknown_outputs++;
        $display("FAIL: no output was sampled");
      end
      $display("%0d samples over %0d runs of %0d cycles", samples, RUNS, CYCLES);
      $display("unknown_outputs = %0d", unknown_outputs);
      $finish;
    end
  end

endmodule
