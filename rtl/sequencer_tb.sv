`timescale 1ps/1fs

module sequencer_tb;

  localparam real HALF_PS = 5000.0;
  localparam int  MAX_CYCLES = 400;

  // request vectors, highest first: pre lat wr rd wl az
  localparam logic [5:0] RESET_STATE = 6'b100001;
  localparam logic [5:0] READ_HIGH   = 6'b000110;
  localparam logic [5:0] WRITE_HIGH  = 6'b011010;
  localparam logic [5:0] IDLE_HIGH   = 6'b010000;
  localparam logic [5:0] LOW         = 6'b000001;
  localparam logic [5:0] LOW_HELD    = 6'b100001;

  typedef enum int {IDLE, READ, WRITE} kind_t;

  localparam int RESET_HIGH  = 0;
  localparam int READS       = 1;
  localparam int IDLES       = 2;
  localparam int WRITES      = 3;
  localparam int WRITE_READ  = 4;
  localparam int PAIR        = 5;
  localparam int WITHHELD    = 6;
  localparam int RESET_LOW   = 7;
  localparam int CASES       = 8;

  string case_names [0:CASES-1] = '{
    "reset released with the clock high", "reads", "idle cycles", "writes",
    "write then read of one word", "both columns of a pair", "withheld rbl_done",
    "reset released with the clock low"};

  logic       clk = 1'b0;
  logic       rst_n = 1'b1;
  logic       ce, we;
  logic [4:0] a;
  logic [7:0] d;
  logic       done;
  logic [4:0] a_q;
  logic [7:0] d_q;
  logic       az_req, wl_req, rd_req, wr_req, lat_req, pre_req;
  logic [5:0] request;

  logic [7:0] memory [0:31];
  logic [7:0] shadow [0:31];
  logic [7:0] stored_word, q, rbl_done, column_done;
  bit         withhold;

  int  failures, checks, cycles;
  int  case_checks [0:CASES-1];
  int  stimulus_case, cycle_case;
  bit  reset_seen, finished;

  always #(HALF_PS) clk = ~clk;

  assign request = {pre_req, lat_req, wr_req, rd_req, wl_req, az_req};

  sequencer dut (
    .clk, .rst_n, .ce, .we, .a, .d, .done,
    .a_q, .d_q, .az_req, .wl_req, .rd_req, .wr_req, .lat_req, .pre_req
  );

  // array and read columns
  always @(wr_req, a_q, d_q)
    if (wr_req === 1'b1) memory[a_q] = d_q;

  assign stored_word = memory[a_q];

  // One replica and done latch time the macro, so the first column's latch drives the
  // sequencer. Every column's replica is forced together to keep their amplifiers in step.
  for (genvar bit_index = 0; bit_index < 8; bit_index++) begin : columns
    read_column column (
      .az_req, .wl_req, .rd_req, .rcnt(2'd3), .stored(stored_word[bit_index]),
      .rbl_done(rbl_done[bit_index]), .done(column_done[bit_index]), .q(q[bit_index])
    );

    always @(withhold)
      if (withhold) force column.rbl_done = 1'b0;
      else release column.rbl_done;
  end

  assign done = column_done[0];

  // checks
  task automatic check(input bit ok, input string what);
    checks++;
    case_checks[cycle_case]++;
    if (!ok) begin
      failures++;
      $display("FAIL at %0.3f ns, %s: %s", $realtime / 1000.0, case_names[cycle_case], what);
    end
  endtask

  function automatic string vector(input logic [5:0] value);
    return $sformatf("pre %b lat %b wr %b rd %b wl %b az %b",
                     value[5], value[4], value[3], value[2], value[1], value[0]);
  endfunction

  // $isunknown misreads a concatenation in this Icarus, so the reduction is used instead
  function automatic bit unknown(input logic [63:0] value);
    return (^value) === 1'bx;
  endfunction

  task automatic finish_run();
    if (finished) return;
    finished = 1'b1;
    for (int index = 0; index < CASES; index++)
      if (case_checks[index] == 0) begin
        failures++;
        $display("FAIL: case \"%s\" ran no check", case_names[index]);
      end
    if (checks == 0) begin
      failures++;
      $display("FAIL: no check ran");
    end
    $display("%0d checks over %0d cycles", checks, cycles);
    $display("failures = %0d", failures);
    $finish;
  endtask

  // expected state
  logic [5:0] expected;
  bit         ready, access, interrupted, withheld_access;
  kind_t      kind;
  logic [4:0] address;
  logic [7:0] data, q_held;
  logic [12:0] registered;
  real        edge_time;

  always @(posedge clk) begin
    edge_time = $realtime;
    cycle_case = stimulus_case;
    interrupted = 1'b0;
    withheld_access = withhold;
    kind = ce === 1'b1 ? (we === 1'b1 ? WRITE : READ) : IDLE;
    address = a;
    data = d;
    registered = {a_q, d_q};
    access = rst_n && ready && kind != IDLE;
    if (!rst_n || !ready) expected = RESET_STATE;
    else case (kind)
      READ:    expected = READ_HIGH;
      WRITE:   expected = WRITE_HIGH;
      default: expected = IDLE_HIGH;
    endcase
    if (access && kind == WRITE) shadow[address] = data;
    if (rst_n && ready && kind != IDLE && unknown({we, a}))
      check(1'b0, $sformatf("stimulus drove an unknown access, we %b a %b", we, a));
  end

  always @(negedge clk) begin
    edge_time = $realtime;
    if (!rst_n) expected = RESET_STATE;
    else if (access && withheld_access && !interrupted) expected = LOW_HELD;
    else expected = LOW;
    if (rst_n) ready = 1'b1;
  end

  always @(negedge rst_n) begin
    edge_time = $realtime;
    reset_seen = 1'b1;
    ready = 1'b0;
    interrupted = 1'b1;
    expected = RESET_STATE;
  end

  task automatic sample(input string when);
    check(!unknown({a_q, d_q, request, done, q}),
          $sformatf("unknown output %s: a_q %b d_q %b %s done %b q %b",
                    when, a_q, d_q, vector(request), done, q));
    check(request === expected,
          $sformatf("requests %s are %s, expected %s", when, vector(request), vector(expected)));
  endtask

  always @(negedge rst_n) begin
    #1;
    sample("just after reset was asserted");
  end

  always @(posedge clk) begin
    #1;
    sample("after the rising edge");
    if (access && !interrupted)
      check(a_q === address && d_q === data,
            $sformatf("sampled a_q %h d_q %h, expected %h %h", a_q, d_q, address, data));
    if (!access)
      check({a_q, d_q} === registered,
            $sformatf("a_q %h d_q %h moved without an access", a_q, d_q));
    #2499;
    sample("in the high phase");
    #2498;
    sample("before the falling edge");
    if (!interrupted) begin
      if (access && !withheld_access)
        check(done === 1'b1, "done had not risen by the falling edge");
      else
        check(done === 1'b0 && rbl_done === 8'h00,
              $sformatf("done %b rbl_done %b without an access that saw the replica",
                        done, rbl_done));
      if (access)
        check(memory[address] === shadow[address],
              $sformatf("word %0d holds %h, expected %h", address, memory[address],
                        shadow[address]));
      if (access && kind == READ && !withheld_access)
        check(q === memory[address],
              $sformatf("read of word %0d gave q %h, expected %h", address, q, memory[address]));
    end
    q_held = q;
  end

  always @(negedge clk) begin
    #1;
    sample("after the falling edge");
    #2499;
    sample("in the low phase");
    check(done === 1'b0 && rbl_done === 8'h00,
          $sformatf("done %b rbl_done %b in the low phase", done, rbl_done));
    #2498;
    sample("before the rising edge");
    check(q === q_held, $sformatf("q moved from %h to %h in the low phase", q_held, q));
  end

  // requests change only at clock edges and at reset
  always @(request, a_q, d_q)
    if (reset_seen && $realtime != edge_time)
      check(1'b0, $sformatf("outputs changed between clock edges, %s a_q %h d_q %h",
                            vector(request), a_q, d_q));

  // exclusive requests, checked in every step
  always @(request)
    if (reset_seen) begin
      if (az_req && wl_req) check(1'b0, "az_req and wl_req high together");
      if (pre_req && wl_req) check(1'b0, "pre_req and wl_req high together");
      if (rd_req && (wr_req || lat_req)) check(1'b0, "rd_req high with wr_req or lat_req");
      if ((rd_req || wr_req) && !wl_req) check(1'b0, "rd_req or wr_req high without wl_req");
    end

  always @(q)
    if (reset_seen && !(access && kind == READ && !withheld_access && done === 1'b1))
      check(1'b0, $sformatf("q moved to %h outside a read that saw the replica", q));

  always @(posedge clk) begin
    cycles++;
    if (cycles > MAX_CYCLES) begin
      check(1'b0, $sformatf("time limit of %0d cycles reached", MAX_CYCLES));
      finish_run();
    end
  end

  // stimulus
  task automatic drive(input kind_t next, input logic [4:0] word, input logic [7:0] value,
                       input bit hold = 1'b0);
    withhold = hold;
    ce = next != IDLE;
    we = next == IDLE ? 1'bx : next == WRITE;
    a = next == IDLE ? 5'bx : word;
    d = next == WRITE ? value : next == READ ? ~shadow[word] : 8'bx;
  endtask

  // inputs go unknown between their sampling edges to show they are not used there
  task automatic cycle(input kind_t next, input logic [4:0] word = 5'd0,
                       input logic [7:0] value = 8'h00, input bit hold = 1'b0);
    drive(next, word, value, hold);
    @(posedge clk);
    #1000;
    {ce, we, a, d} = 'x;
    @(negedge clk);
    #1000;
  endtask

  function automatic logic [7:0] pattern(input int word, input logic [7:0] seed);
    logic [7:0] base;
    base = seed ^ (8'(word >> 1) * 8'h1d);
    return word[0] ? ~base : base;
  endfunction

  initial begin
    {ce, we, a, d} = 'x;
    for (int word = 0; word < 32; word++) begin
      memory[word] = pattern(word, 8'h5a);
      shadow[word] = memory[word];
    end

    stimulus_case = RESET_HIGH;
    #1300;
    rst_n = 1'b0;
    @(negedge clk);
    #1000;
    drive(WRITE, 5'd4, 8'hff);
    @(posedge clk);
    #2300;
    rst_n = 1'b1;
    @(negedge clk);
    #1000;

    stimulus_case = READS;
    for (int word = 0; word < 8; word++) cycle(READ, 5'(word));

    stimulus_case = IDLES;
    repeat (3) cycle(IDLE);

    stimulus_case = WRITES;
    for (int word = 0; word < 32; word++) cycle(WRITE, 5'(word), pattern(word, 8'hc6));
    cycle(IDLE);

    stimulus_case = READS;
    for (int word = 31; word >= 0; word--) cycle(READ, 5'(word));

    stimulus_case = WRITE_READ;
    cycle(WRITE, 5'd13, 8'hc3);
    cycle(READ, 5'd13);
    cycle(WRITE, 5'd13, 8'h3c);
    cycle(READ, 5'd13);
    cycle(WRITE, 5'd0, 8'h00);
    cycle(READ, 5'd0);
    cycle(WRITE, 5'd31, 8'hff);
    cycle(READ, 5'd31);

    stimulus_case = PAIR;
    cycle(READ, 5'd20);
    cycle(READ, 5'd21);
    cycle(READ, 5'd20);
    cycle(READ, 5'd9);
    cycle(READ, 5'd8);
    cycle(WRITE, 5'd26, 8'h96);
    cycle(WRITE, 5'd27, 8'h69);
    cycle(READ, 5'd26);
    cycle(READ, 5'd27);

    stimulus_case = IDLES;
    cycle(READ, 5'd2);
    cycle(IDLE);
    cycle(READ, 5'd3);
    cycle(IDLE);
    cycle(WRITE, 5'd3, 8'h81);
    cycle(IDLE);
    cycle(READ, 5'd3);

    stimulus_case = WITHHELD;
    cycle(READ, 5'd6);
    cycle(READ, 5'd7, 8'h00, 1'b1);
    cycle(READ, 5'd7);
    cycle(READ, 5'd8, 8'h00, 1'b1);
    cycle(READ, 5'd9);
    cycle(READ, 5'd11, 8'h00, 1'b1);
    cycle(IDLE);
    cycle(READ, 5'd10);
    cycle(WRITE, 5'd10, 8'h0f, 1'b1);
    cycle(READ, 5'd10);
    cycle(READ, 5'd12, 8'h00, 1'b1);
    cycle(WRITE, 5'd12, 8'hf0);
    cycle(READ, 5'd12);

    // reset asserted during a read, released with the clock low
    stimulus_case = RESET_LOW;
    cycle(READ, 5'd5);
    drive(READ, 5'd14, 8'h00);
    @(posedge clk);
    #1000;
    {ce, we, a, d} = 'x;
    #1300;
    rst_n = 1'b0;
    @(negedge clk);
    #1000;
    drive(WRITE, 5'd15, 8'h55);
    @(posedge clk);
    #1000;
    {ce, we, a, d} = 'x;
    @(negedge clk);
    #2300;
    rst_n = 1'b1;
    cycle(WRITE, 5'd14, ~memory[14]);
    cycle(READ, 5'd15);
    cycle(READ, 5'd14);
    cycle(WRITE, 5'd14, 8'h77);
    cycle(READ, 5'd14);

    stimulus_case = READS;
    for (int word = 0; word < 32; word++) cycle(READ, 5'(word));
    cycle(IDLE);

    finish_run();
  end

endmodule
