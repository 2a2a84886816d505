`timescale 1ns / 1ps

module cal_reset_tb;

  // inputs: 0 clk, 1 ovr, 2 to 6 trim[0] to trim[4], 7 cmp
  // levels: 0 low, 1 high, 2 undriven, 3 unknown
  localparam int INPUTS = 8;

  function automatic string input_name(int index);
    case (index)
      0:       return "clk";
      1:       return "ovr";
      7:       return "cmp";
      default: return $sformatf("trim[%0d]", index - 2);
    endcase
  endfunction

  function automatic string level_name(int level);
    case (level)
      0:       return "0";
      1:       return "1";
      2:       return "z";
      default: return "x";
    endcase
  endfunction

  // EN is unknown until it falls at 1 ns, as at power-up
  // An event-driven simulator clears an asynchronous flop only on an edge of
  // its reset, so EN must fall rather than start at 0.
  logic  en;
  logic  clock = 1'b0;
  logic  clock_on = 1'b0;
  string instant = "";
  event  check_now;

  int checks = 0;
  int unknowns = 0;

  // one instance for each input, level of that input and level of the others
  for (genvar pin = 0; pin < INPUTS; pin++) begin : under_test
    for (genvar level = 0; level < 4; level++) begin : at
      for (genvar others = 0; others < 3; others++) begin : rest
        wire [INPUTS-1:0] drive;
        wire [11:0]       outputs;

        for (genvar index = 0; index < INPUTS; index++) begin : input_drive
          localparam int CHOICE = index == pin ? level : others;
          localparam logic VALUE = CHOICE == 0 ? 1'b0 : CHOICE == 1 ? 1'b1 : CHOICE == 2 ? 1'bz : 1'bx;
          if (index == 0) begin : clock_pin
            assign drive[index] = clock_on ? clock : VALUE;
          end else if (CHOICE != 2) begin : driven
            assign drive[index] = VALUE;
          end
        end

        cal_fsm dut (
          .clk    (drive[0]),
          .en     (en),
          .ovr    (drive[1]),
          .trim   ({drive[6], drive[5], drive[4], drive[3], drive[2]}),
          .cmp    (drive[7]),
          .code   (outputs[11:7]),
          .half   (outputs[6]),
          .cal    (outputs[5]),
          .track  (outputs[4]),
          .rst    (outputs[3]),
          .step   (outputs[2]),
          .strobe (outputs[1]),
          .done   (outputs[0])
        );

        always @(check_now) begin
          int count;
          count = 0;
          for (int index = 0; index < 12; index++)
            if ($isunknown(outputs[index]))
              count++;
          checks++;
          unknowns += count;
          if (count > 0)
            $display("unknown %s=%s others=%s %s outputs %b", input_name(pin), level_name(level),
                     level_name(others), instant, outputs);
        end
      end
    end
  end

  task automatic check(string name);
    instant = name;
    -> check_now;
    #1;
  endtask

  initial begin
    #1 en = 1'b0;
    #1 check("before_clock");

    // the first clock edges, from each instance's own CLK level
    #8 clock = 1'b1;
    clock_on = 1'b1;
    #1 check("after_first_rise");
    #9 clock = 1'b0;
    #1 check("after_first_fall");
    #9 clock = 1'b1;
    #1 check("after_second_rise");
    #9 clock = 1'b0;
    #1 check("after_second_fall");
    #9 clock_on = 1'b0;
    #1 check("clock_back_at_level");

    $display("reset checks = %0d, unknowns = %0d", checks, unknowns);
    $finish(0);
  end

endmodule
