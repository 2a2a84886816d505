`timescale 1ns / 1ps

module cal_fsm_tb;

  localparam real PERIOD     = 62.5;
  localparam int  DONE_LIMIT = 40;
  localparam int  RUN_EDGES  = 44;

  typedef enum {IDEAL, STUCK_LOW, STUCK_HIGH, TOGGLE, RANDOM, UNKNOWN} model_t;

  logic       clk = 1'b0;
  logic       en;
  logic       ovr = 1'b0;
  logic [4:0] trim = 5'd0;
  logic       cmp;

  wire [4:0] code;
  wire       half, cal, track, rst, step, strobe, done;
  wire [11:0] outputs = {code, half, cal, track, rst, step, strobe, done};

  cal_fsm dut (
    .clk, .en, .ovr, .trim, .cmp,
    .code, .half, .cal, .track, .rst, .step, .strobe, .done
  );

  always #(PERIOD / 2) clk = ~clk;

  // comparator models
  model_t model = IDEAL;
  int     target = 0;
  int     seed = 20250;
  logic   toggle_bit = 1'b0;
  logic   random_bit = 1'b0;

  always @(posedge clk) begin
    toggle_bit <= ~toggle_bit;
    random_bit <= $random(seed);
  end

  always_comb
    case (model)
      IDEAL:      cmp = int'(code) <= target;
      STUCK_LOW:  cmp = 1'b0;
      STUCK_HIGH: cmp = 1'b1;
      TOGGLE:     cmp = toggle_bit;
      RANDOM:     cmp = random_bit;
      default:    cmp = 1'bx;
    endcase

  // edge count from enable
  int edges = 0;
  int release_edge = -1;
  int done_edge = -1;

  always @(posedge clk)
    if (en)
      edges = edges + 1;

  always @(posedge dut.reset_n)
    release_edge = edges;

  always @(posedge done)
    done_edge = edges;

  // waveform check at a quarter and three quarters of each cycle
  // r counts edges from the reset release, so r = 0 is the START state.
  bit override_run = 1'b0;
  int waveform_errors = 0;
  int unknown_errors = 0;

  function automatic bit expected_ok(int r, bit late_half);
    int k, j;
    logic [4:0] low_mask;
    if (override_run) begin
      if (r == 0)
        return outputs == 12'd0;
      if (r <= 4)
        return code == trim && {half, cal, track, rst, step, strobe, done} == 7'b1000000;
      return code == trim && {half, cal, track, rst, step, strobe, done} == 7'b1000001;
    end
    if (r == 0)
      return outputs == 12'd0;
    if (r == 1)
      return outputs == 12'b00000_0111000;
    if (r < 32) begin
      k = (r - 2) % 6;
      j = (r - 2) / 6;
      low_mask = 5'((1 << (5 - j)) - 1);
      return (code & low_mask) == 5'(1 << (4 - j))
          && half == 1'b0 && cal == 1'b1 && done == 1'b0
          && track == (k < 3)
          && rst == (k < 3 || (k == 3 && !late_half))
          && step == (k >= 4)
          && strobe == (k == 5);
    end
    if (r < 36)
      return {half, cal, track, rst, step, strobe, done} == 7'b1100000;
    return {half, cal, track, rst, step, strobe, done} == 7'b1000001;
  endfunction

  always @(posedge clk) begin
    #(PERIOD / 4);
    if ($isunknown(outputs))
      unknown_errors++;
    if (en && release_edge >= 0 && !expected_ok(edges - release_edge, 1'b0))
      waveform_errors++;
    #(PERIOD / 2);
    if ($isunknown(outputs))
      unknown_errors++;
    if (en && release_edge >= 0 && !expected_ok(edges - release_edge, 1'b1))
      waveform_errors++;
  end

  // glitch monitor
  // In a zero-delay simulation a glitch shows as two changes of one output in
  // the same time step, or as a change away from a clock or EN edge.
  realtime last_event = 0.0;
  int      glitch_errors = 0;

  always @(clk or en)
    last_event = $realtime;

  for (genvar i = 0; i < 12; i++) begin : glitch
    realtime last_change = -1.0;
    always @(outputs[i]) begin
      if ($realtime > 0.0 && ($realtime == last_change || $realtime != last_event))
        glitch_errors++;
      last_change = $realtime;
    end
  end

  // case bookkeeping
  int passed = 0;
  int failed = 0;

  task automatic report(string name, bit ok, string detail);
    if (ok) begin
      passed++;
      $display("pass  %-28s %s", name, detail);
    end else begin
      failed++;
      $display("FAIL  %-28s %s", name, detail);
    end
  endtask

  task automatic clear_errors();
    waveform_errors = 0;
    unknown_errors = 0;
    glitch_errors = 0;
  endtask

  // one enable from power-down, EN rising at offset ns after a rising edge
  task automatic power_down();
    en = 1'b0;
    repeat (3) @(posedge clk);
  endtask

  task automatic enable_at(real offset);
    @(posedge clk);
    #(offset);
    edges = 0;
    release_edge = -1;
    done_edge = -1;
    en = 1'b1;
  endtask

  task automatic wait_run();
    while (edges < RUN_EDGES)
      @(posedge clk);
    #(PERIOD / 4);
  endtask

  task automatic check_search(string name, model_t which, int goal, real offset,
                              bit exact);
    string detail;
    bit ok;
    logic [4:0] held;

    power_down();
    model = which;
    target = goal;
    override_run = 1'b0;
    clear_errors();
    enable_at(offset);
    wait_run();

    held = code;
    ok = done === 1'b1 && done_edge > 0 && done_edge <= DONE_LIMIT
      && !$isunknown(held)
      && (!exact || int'(held) == goal)
      && release_edge >= (offset == 0.0 ? 1 : 2) && release_edge <= 3
      && waveform_errors == 0 && unknown_errors == 0 && glitch_errors == 0;

    // held until EN falls
    repeat (4) @(posedge clk);
    #(PERIOD / 4);
    ok &= done === 1'b1 && code === held;

    $sformat(detail, "code %0d done at edge %0d release %0d wave %0d x %0d glitch %0d",
             held, done_edge, release_edge, waveform_errors, unknown_errors,
             glitch_errors);
    report(name, ok, detail);
  endtask

  task automatic check_override(int value);
    string name, detail;
    bit ok;
    bit cal_seen;

    power_down();
    model = UNKNOWN;
    ovr = 1'b1;
    trim = 5'(value);
    override_run = 1'b1;
    clear_errors();
    enable_at(PERIOD * 0.3);

    cal_seen = 1'b0;
    while (edges < RUN_EDGES) begin
      @(negedge clk);
      cal_seen |= cal !== 1'b0;
    end

    ok = done === 1'b1 && done_edge > 0 && done_edge <= DONE_LIMIT
      && code === 5'(value) && half === 1'b1 && !cal_seen
      && waveform_errors == 0 && unknown_errors == 0 && glitch_errors == 0;
    $sformat(name, "override trim %0d", value);
    $sformat(detail, "code %0d done at edge %0d wave %0d", code, done_edge,
             waveform_errors);
    report(name, ok, detail);
    ovr = 1'b0;
  endtask

  // OVR raised after the first edge reaches the state machine too late
  task automatic check_late_override();
    string detail;
    bit ok;

    power_down();
    model = IDEAL;
    target = 19;
    trim = 5'd6;
    override_run = 1'b0;
    clear_errors();
    enable_at(PERIOD * 0.2);
    @(posedge clk);
    #(PERIOD / 2);
    ovr = 1'b1;
    wait_run();
    ok = done === 1'b1 && done_edge <= DONE_LIMIT && code === 5'd19
      && waveform_errors == 0 && unknown_errors == 0 && glitch_errors == 0;
    $sformat(detail, "code %0d done at edge %0d wave %0d", code, done_edge,
             waveform_errors);
    report("override after edge 1", ok, detail);
    ovr = 1'b0;
  endtask

  // EN falls after a given number of edges and a fraction of a cycle
  task automatic check_abort(int stop_edge, real fraction, int goal);
    string name, detail;
    bit ok;

    power_down();
    model = IDEAL;
    target = 31 - goal;
    override_run = 1'b0;
    enable_at(PERIOD * 0.6);
    while (edges < stop_edge)
      @(posedge clk);
    #(PERIOD * fraction);
    en = 1'b0;
    #0.1;
    ok = outputs === 12'd0;
    $sformat(detail, "outputs %b after EN fell", outputs);

    // a fresh search after the abort
    target = goal;
    clear_errors();
    enable_at(PERIOD * 0.45);
    wait_run();
    ok &= done === 1'b1 && done_edge <= DONE_LIMIT && code === 5'(goal)
       && waveform_errors == 0 && unknown_errors == 0 && glitch_errors == 0;
    $sformat(name, "abort edge %0d +%0.2f", stop_edge, fraction);
    $sformat(detail, "%s, then code %0d done at edge %0d", detail, code, done_edge);
    report(name, ok, detail);
  endtask

  string name;

  initial begin
    // asynchronous reset before any clock edge
    #5 en = 1'b0;
    #1;
    report("reset before clock", outputs === 12'd0, $sformatf("outputs %b", outputs));

    // ideal comparator, every target
    for (int goal = 0; goal < 32; goal++) begin
      $sformat(name, "ideal target %0d", goal);
      check_search(name, IDEAL, goal, PERIOD * 0.37, 1'b1);
    end

    // faulty comparators
    check_search("cmp stuck 0", STUCK_LOW, 0, PERIOD * 0.37, 1'b1);
    check_search("cmp stuck 1", STUCK_HIGH, 31, PERIOD * 0.37, 1'b1);
    check_search("cmp toggling", TOGGLE, 0, PERIOD * 0.37, 1'b0);
    check_search("cmp toggling, late enable", TOGGLE, 0, PERIOD * 0.81, 1'b0);
    check_search("cmp unknown", UNKNOWN, 0, PERIOD * 0.37, 1'b0);
    for (int run = 0; run < 8; run++) begin
      $sformat(name, "cmp random %0d", run);
      check_search(name, RANDOM, 0, PERIOD * (0.1 + 0.1 * run), 1'b0);
    end

    // trim override
    for (int value = 0; value < 32; value++)
      check_override(value);
    check_late_override();

    // EN falling during the run
    check_abort(1, 0.5, 9);
    check_abort(2, 0.25, 22);
    check_abort(3, 0.75, 5);
    check_abort(6, 0.5, 17);
    check_abort(12, 0.25, 30);
    check_abort(18, 0.6, 3);
    check_abort(25, 0.9, 14);
    check_abort(33, 0.5, 27);
    check_abort(36, 0.3, 1);
    check_abort(39, 0.5, 20);

    // EN rising at every phase of CLK
  // At offset 0 EN and CLK rise in the same time step, and the order of the
  // two events decides whether the first edge counts.
    for (int phase = 0; phase < 50; phase++) begin
      $sformat(name, "enable phase %0d/50", phase);
      check_search(name, IDEAL, (7 * phase + 3) % 32, PERIOD * phase / 50.0, 1'b1);
    end

    $display("%0d passed, %0d failed", passed, failed);
    $finish(0);
  end

endmodule
