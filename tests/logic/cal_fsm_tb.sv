`timescale 1ns / 1ps

module cal_fsm_tb;

  localparam real PERIOD             = 62.5;
  localparam int  DONE_EDGE          = 38;
  localparam int  OVERRIDE_DONE_EDGE = 7;
  localparam int  RUN_EDGES          = 44;

  typedef enum {LOOP, STUCK_LOW, STUCK_HIGH, TOGGLE_CLOCK, TOGGLE_STROBE, RANDOM, UNKNOWN} model_t;

  logic       clk = 1'b0;
  logic       en;
  logic       ovr = 1'b0;
  logic [4:0] trim = 5'd0;
  logic       cmp;

  wire [4:0]  code;
  wire        half, cal, track, rst, step, strobe, done;
  wire [11:0] outputs = {code, half, cal, track, rst, step, strobe, done};

  cal_fsm dut (
    .clk, .en, .ovr, .trim, .cmp,
    .code, .half, .cal, .track, .rst, .step, .strobe, .done
  );

  // corners of the loop model
  // The balance is the trial code at which the replica's gm meets the target
  // (balance_code of the gm bench on the schematic), and the slope is the mean
  // gm step to the codes below and above the held one.
  localparam int CORNERS = 5;

  function automatic string corner_name(int index);
    case (index)
      0:       return "tt";
      1:       return "ss_cold";
      2:       return "ss_hot";
      3:       return "ff_cold";
      default: return "ff_hot";
    endcase
  endfunction

  function automatic real corner_balance(int index);
    case (index)
      0:       return 17.331;
      1:       return 16.620;
      2:       return 26.210;
      3:       return 6.525;
      default: return 16.449;
    endcase
  endfunction

  function automatic real corner_slope(int index);
    case (index)
      0:       return 2.145;
      1:       return 2.385;
      2:       return 1.571;
      3:       return 3.865;
      default: return 1.904;
    endcase
  endfunction

  // comparator input offsets, % of gm
  localparam int OFFSETS = 5;

  function automatic real offset_value(int index);
    case (index)
      0:       return 0.0;
      1:       return 0.4;
      2:       return -0.4;
      3:       return 1.5;
      default: return -1.5;
    endcase
  endfunction

  // loop model
  // The pair current is 17 + 2 code + half DAC output units, so a trial code
  // t carries the current of held code t - 0.5 and gm is linear in the units.
  real slope = 2.145;
  real balance = 17.331;
  real offset = 0.0;

  function automatic real gm_error_pct(logic [4:0] value, logic half_on);
    real units;
    units = 17.0 + 2.0 * value + (half_on ? 1.0 : 0.0);
    return slope / 2.0 * (units - (17.0 + 2.0 * balance));
  endfunction

  // the highest trial whose gm, seen through the offset, is below target
  function automatic int expected_code();
    real edge_code;
    edge_code = balance - offset / slope;
    if (edge_code <= 0.0)
      return 0;
    if (edge_code > 31.0)
      return 31;
    return int'($ceil(edge_code)) - 1;
  endfunction

  // comparator models
  // The StrongARM decides on the strobe's rising edge and its latch holds the
  // decision until the next strobe. Without the step, or with the gates still
  // tracking or the input still in reset, it has no signal to decide on.
  model_t model = LOOP;
  logic   loop_bit = 1'b0;
  logic   strobe_toggle = 1'b0;
  logic   clock_toggle = 1'b0;
  bit     toggle_phase = 1'b0;
  logic   random_bit = 1'b0;
  int     seed = 20250;

  always @(posedge strobe) begin
    #1;
    if (step === 1'b1 && track === 1'b0 && rst === 1'b0 && !$isunknown({code, half}))
      loop_bit = gm_error_pct(code, half) + offset < 0.0;
    else
      loop_bit = 1'bx;
    strobe_toggle = ~strobe_toggle;
  end

  always_comb
    case (model)
      LOOP:          cmp = loop_bit;
      STUCK_LOW:     cmp = 1'b0;
      STUCK_HIGH:    cmp = 1'b1;
      TOGGLE_CLOCK:  cmp = clock_toggle;
      TOGGLE_STROBE: cmp = strobe_toggle;
      RANDOM:        cmp = random_bit;
      default:       cmp = 1'bx;
    endcase

  // clock and edge count
  // cycle counts every rising edge and en_cycle is its value when EN rose, so
  // the edge number from EN is cycle - en_cycle. The comparator input sampled
  // by the state machine is recorded just before each deciding edge.
  int         cycle = 0;
  int         en_cycle = 0;
  logic [4:0] decisions = 5'bx;

  always begin
    #(PERIOD / 2);
    if (en === 1'b1)
      for (int bit_index = 0; bit_index < 5; bit_index++)
        if (cycle + 1 - en_cycle == 10 + 6 * bit_index)
          decisions[4 - bit_index] = cmp;
    cycle++;
    clk = 1'b1;
    #(PERIOD / 2);
    clk = 1'b0;
  end

  always @(posedge clk) begin
    clock_toggle <= 1'((cycle - en_cycle) % 2) ^ toggle_phase;
    random_bit <= 1'($random(seed));
  end

  // the state machine's own code from the recorded decisions, unknown as 0
  function automatic logic [4:0] decided_code();
    logic [4:0] value;
    for (int bit_index = 0; bit_index < 5; bit_index++)
      value[bit_index] = decisions[bit_index] === 1'b1;
    return value;
  endfunction

  // expected outputs after edge number from EN, early or late in the cycle
  bit override_run = 1'b0;

  function automatic bit expected_ok(int number, bit late);
    int         bit_index, phase;
    logic [4:0] kept, upper, trial;
    if (number <= 2)
      return outputs === 12'd0;

    if (override_run) begin
      if (number < OVERRIDE_DONE_EDGE)
        return code === trim && {half, cal, track, rst, step, strobe, done} === 7'b1000000;
      return code === trim && {half, cal, track, rst, step, strobe, done} === 7'b1000001;
    end

    if (number == 3)
      return outputs === 12'b00000_0111000;

    kept = decided_code();
    if (number < 34) begin
      bit_index = (number - 4) / 6;
      phase = (number - 4) % 6;
      upper = ~5'((1 << (5 - bit_index)) - 1);
      trial = (kept & upper) | (5'b10000 >> bit_index);
      return code === trial
          && half === 1'b0 && cal === 1'b1 && done === 1'b0
          && track === 1'(phase < 3)
          && rst === 1'(phase < 3 || (phase == 3 && !late))
          && step === 1'(phase >= 4)
          && strobe === 1'(phase == 5);
    end
    if (number < DONE_EDGE)
      return code === kept && {half, cal, track, rst, step, strobe, done} === 7'b1100000;
    return code === kept && {half, cal, track, rst, step, strobe, done} === 7'b1000001;
  endfunction

  // sequence check at a quarter and three quarters of every cycle
  // While EN is low every output must be 0.
  int    sequence_errors = 0;
  int    unknown_samples = 0;
  string first_error = "";

  task automatic sample(bit late);
    int number;
    bit ok;
    number = cycle - en_cycle;
    if ($isunknown(outputs))
      unknown_samples++;
    if (en !== 1'b1)
      ok = outputs === 12'd0;
    else
      ok = expected_ok(number, late);
    if (!ok) begin
      if (sequence_errors == 0)
        $sformat(first_error, "first at edge %0d %s, outputs %b", number,
                 late ? "late" : "early", outputs);
      sequence_errors++;
    end
  endtask

  always @(posedge clk) begin
    #(PERIOD / 4);
    sample(1'b0);
    #(PERIOD / 2);
    sample(1'b1);
  end

  // DONE edge from EN
  int done_edge = -1;
  int done_rises = 0;

  always @(posedge done) begin
    done_edge = cycle - en_cycle;
    done_rises++;
  end

  // glitch monitor
  // In a zero-delay simulation a glitch shows as two changes of one output in
  // the same time step, or as a change away from a clock or EN edge.
  realtime last_event = 0.0;
  int      glitches = 0;

  always @(clk or en)
    last_event = $realtime;

  for (genvar index = 0; index < 12; index++) begin : glitch
    realtime last_change = -1.0;
    always @(outputs[index]) begin
      if ($realtime > 0.0 && ($realtime == last_change || $realtime != last_event))
        glitches++;
      last_change = $realtime;
    end
  end

  // one line a check, then the totals
  int checks = 0;
  int failed = 0;

  task automatic report(string name, string check, bit ok, string detail);
    checks++;
    if (ok)
      $display("pass %s %s %s", name, check, detail);
    else begin
      failed++;
      $display("FAIL %s %s %s", name, check, detail);
    end
  endtask

  task automatic clear_counts();
    sequence_errors = 0;
    unknown_samples = 0;
    glitches = 0;
    first_error = "";
  endtask

  task automatic power_down();
    @(posedge clk);
    #(PERIOD * 0.3);
    en = 1'b0;
    repeat (3) @(posedge clk);
  endtask

  // EN rises a given time after a rising edge of CLK
  // At 0 it rises in the edge's own time step but after the flops have
  // sampled, as EN arriving just past the edge would.
  task automatic enable_at(real delay);
    @(posedge clk);
    #(delay);
    start_run();
    en <= 1'b1;
  endtask

  task automatic start_run();
    en_cycle = cycle;
    decisions = 5'bx;
    done_edge = -1;
    done_rises = 0;
  endtask

  task automatic wait_run();
    while (cycle - en_cycle < RUN_EDGES)
      @(posedge clk);
    #(PERIOD / 4);
  endtask

  // the checks of one run
  task automatic check_run(string name, int expected, int done_at, string code_detail);
    string detail;
    $sformat(detail, "done at edge %0d, expected %0d, rose %0d times", done_edge, done_at,
             done_rises);
    report(name, "done", done === 1'b1 && done_edge == done_at && done_rises == 1, detail);
    $sformat(detail, "held %0d, expected %0d%s", code, expected, code_detail);
    report(name, "code", code === 5'(expected), detail);
    $sformat(detail, "%0d samples off %s", sequence_errors, first_error);
    report(name, "sequence", sequence_errors == 0, detail);
    $sformat(detail, "%0d samples with unknown outputs", unknown_samples);
    report(name, "unknown", unknown_samples == 0, detail);
    $sformat(detail, "%0d glitches", glitches);
    report(name, "glitch", glitches == 0, detail);
  endtask

  function automatic string loop_detail();
    string detail;
    $sformat(detail, ", balance %0.3f, offset %0.2f%%, gm error of the held code %0.2f%%",
             balance - offset / slope, offset, gm_error_pct(code, half));
    return detail;
  endfunction

  function automatic void use_corner(int corner, real input_offset);
    model = LOOP;
    balance = corner_balance(corner);
    slope = corner_slope(corner);
    offset = input_offset;
  endfunction

  // a search with the comparator model as set
  task automatic check_search(string name, int expected, real delay);
    int goal;
    override_run = 1'b0;
    power_down();
    clear_counts();
    enable_at(delay);
    wait_run();
    goal = expected;
    if (model == LOOP)
      check_run(name, goal, DONE_EDGE, loop_detail());
    else begin
      if (goal < 0)
        goal = int'(decided_code());
      check_run(name, goal, DONE_EDGE, "");
    end
  endtask

  task automatic check_loop(string name, int corner, real input_offset, real delay);
    use_corner(corner, input_offset);
    check_search(name, expected_code(), delay);
  endtask

  task automatic check_override(int value);
    string name;
    override_run = 1'b1;
    model = UNKNOWN;
    ovr = 1'b1;
    trim = 5'(value);
    power_down();
    clear_counts();
    enable_at(PERIOD * 0.3);
    wait_run();
    $sformat(name, "override_trim_%0d", value);
    check_run(name, value, OVERRIDE_DONE_EDGE, "");
    ovr = 1'b0;
    override_run = 1'b0;
  endtask

  // OVR raised half a cycle after edge 1 reaches the state machine too late
  task automatic check_late_override();
    override_run = 1'b0;
    use_corner(0, 0.0);
    trim = 5'd6;
    power_down();
    clear_counts();
    enable_at(PERIOD * 0.2);
    @(posedge clk);
    #(PERIOD / 2);
    ovr = 1'b1;
    wait_run();
    check_run("override_after_edge_1", expected_code(), DONE_EDGE, loop_detail());
    ovr = 1'b0;
  endtask

  // EN falls after a number of edges and a fraction of a cycle, stays low for
  // a gap, and rises again for a full run
  task automatic check_abort(int stop_edge, real fraction, real gap, int corner, real input_offset);
    string name, detail;
    override_run = 1'b0;
    use_corner(corner, input_offset);
    power_down();
    clear_counts();
    enable_at(PERIOD * 0.6);
    while (cycle - en_cycle < stop_edge)
      @(posedge clk);
    #(PERIOD * fraction);
    en = 1'b0;
    #0.1;
    $sformat(name, "abort_edge_%0d+%0.2f_gap_%0.1fns", stop_edge, fraction, gap);
    $sformat(detail, "outputs %b just after EN fell", outputs);
    report(name, "cleared", outputs === 12'd0, detail);
    #(gap - 0.1);
    start_run();
    en = 1'b1;
    wait_run();
    check_run(name, expected_code(), DONE_EDGE, loop_detail());
  endtask

  string name;

  initial begin
    // asynchronous reset before any clock edge
    #5 en = 1'b0;
    #1;
    report("reset_before_clock", "cleared", outputs === 12'd0, $sformatf("outputs %b", outputs));

    // loop model at every corner and offset
    for (int corner = 0; corner < CORNERS; corner++)
      for (int index = 0; index < OFFSETS; index++) begin
        $sformat(name, "loop_%s_offset_%0.2f", corner_name(corner), offset_value(index));
        check_loop(name, corner, offset_value(index), PERIOD * 0.37);
      end

    // offsets past either end of the range
    check_loop("loop_ff_cold_offset_50.00", 3, 50.0, PERIOD * 0.37);
    check_loop("loop_ss_hot_offset_-50.00", 2, -50.0, PERIOD * 0.37);

    // every code, the tt law with its balance half a code above
    for (int goal = 0; goal < 32; goal++) begin
      use_corner(0, 0.0);
      balance = goal + 0.5;
      $sformat(name, "loop_code_%0d", goal);
      check_search(name, expected_code(), PERIOD * 0.37);
    end

    // faulty comparators
    model = STUCK_LOW;
    check_search("cmp_stuck_0", 0, PERIOD * 0.37);
    model = STUCK_HIGH;
    check_search("cmp_stuck_1", 31, PERIOD * 0.37);
    model = TOGGLE_CLOCK;
    toggle_phase = 1'b0;
    check_search("cmp_toggling_every_cycle", 31, PERIOD * 0.37);
    toggle_phase = 1'b1;
    check_search("cmp_toggling_every_cycle_inverted", 0, PERIOD * 0.81);
    model = TOGGLE_STROBE;
    strobe_toggle = 1'b0;
    check_search("cmp_toggling_every_strobe", 21, PERIOD * 0.37);
    strobe_toggle = 1'b1;
    check_search("cmp_toggling_every_strobe_inverted", 10, PERIOD * 0.37);
    model = UNKNOWN;
    check_search("cmp_unknown", 0, PERIOD * 0.37);
    model = RANDOM;
    for (int run = 0; run < 8; run++) begin
      $sformat(name, "cmp_random_%0d", run);
      check_search(name, -1, PERIOD * (0.1 + 0.1 * run));
    end

    // trim override
    for (int value = 0; value < 32; value++)
      check_override(value);
    check_late_override();

    // EN dropped and raised again
    check_abort(1, 0.5, 40.0, 0, 0.0);
    check_abort(2, 0.2, 1.0, 1, 0.4);
    check_abort(3, 0.7, 150.0, 2, -0.4);
    check_abort(6, 0.5, 20.0, 3, 1.5);
    check_abort(12, 0.2, 100.0, 4, -1.5);
    check_abort(18, 0.6, 3.0, 0, 0.4);
    check_abort(25, 0.9, 75.0, 1, -1.5);
    check_abort(33, 0.5, 10.0, 2, 0.0);
    check_abort(36, 0.3, 200.0, 3, -0.4);
    check_abort(39, 0.5, 50.0, 4, 1.5);

    // EN rising at 50 phases of CLK, the loop model over the corners and offsets
    for (int phase = 0; phase < 50; phase++) begin
      $sformat(name, "enable_phase_%0d/50_%s_offset_%0.2f", phase, corner_name(phase % CORNERS),
               offset_value((phase / CORNERS) % OFFSETS));
      check_loop(name, phase % CORNERS, offset_value((phase / CORNERS) % OFFSETS),
                 PERIOD * phase / 50.0);
    end

    $display("checks = %0d, failed = %0d", checks, failed);
    $finish(0);
  end

endmodule
