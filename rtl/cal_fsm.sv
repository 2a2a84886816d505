module cal_fsm (
  input  logic       clk,
  input  logic       en,
  input  logic       ovr,
  input  logic [4:0] trim,
  input  logic       cmp,
  output logic [4:0] code,
  output logic       half,
  output logic       cal,
  output logic       track,
  output logic       rst,
  output logic       step,
  output logic       strobe,
  output logic       done
);

  typedef enum logic [2:0] {
    START  = 3'd0,
    BIAS   = 3'd1,
    SEARCH = 3'd2,
    SETTLE = 3'd3,
    HOLD   = 3'd4
  } state_t;

  localparam logic [2:0] LAST_PHASE  = 3'd5;
  localparam logic [2:0] LAST_SETTLE = 3'd3;

  logic [1:0] enable_sync;
  logic       reset_n;
  logic       ovr_meta, ovr_sync;
  logic [4:0] trim_meta, trim_sync;

  state_t     state, state_next;
  logic [2:0] count, count_next;
  logic [4:0] mask, mask_next;
  logic [4:0] code_next;
  logic       reset_rise, reset_fall;

  // reset synchronizer
  always_ff @(posedge clk or negedge en)
    if (!en)
      enable_sync <= 2'b00;
    else
      enable_sync <= {enable_sync[0], 1'b1};

  assign reset_n = enable_sync[1];

  // override synchronizers
  // These flops take no reset, so they hold a valid OVR and TRIM on the first
  // edge after the reset is released.
  always_ff @(posedge clk) begin
    ovr_meta  <= ovr;
    ovr_sync  <= ovr_meta;
    trim_meta <= trim;
    trim_sync <= trim_meta;
  end

  // next state
  always_comb begin
    state_next = state;
    count_next = count + 3'd1;
    mask_next  = mask;
    code_next  = code;

    case (state)
      START: begin
        count_next = 3'd0;
        if (ovr_sync) begin
          state_next = SETTLE;
          code_next  = trim_sync;
        end else begin
          state_next = BIAS;
        end
      end

      BIAS: begin
        state_next = SEARCH;
        count_next = 3'd0;
        mask_next  = 5'b10000;
        code_next  = 5'b10000;
      end

      SEARCH:
        if (count == LAST_PHASE) begin
          count_next = 3'd0;

          // an unknown cmp clears the bit
          if (cmp)
            code_next = code;
          else
            code_next = code & ~mask;

          if (mask == 5'b00001) begin
            state_next = SETTLE;
          end else begin
            mask_next = mask >> 1;
            code_next = code_next | (mask >> 1);
          end
        end

      SETTLE:
        if (count == LAST_SETTLE)
          state_next = HOLD;

      HOLD:
        count_next = count;

      default: begin
        state_next = START;
        count_next = 3'd0;
      end
    endcase
  end

  // state and registered outputs
  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      state      <= START;
      count      <= 3'd0;
      mask       <= 5'b00000;
      code       <= 5'b00000;
      half       <= 1'b0;
      cal        <= 1'b0;
      track      <= 1'b0;
      reset_rise <= 1'b0;
      step       <= 1'b0;
      strobe     <= 1'b0;
      done       <= 1'b0;
    end else begin
      state      <= state_next;
      count      <= count_next;
      mask       <= mask_next;
      code       <= code_next;
      half       <= state_next == SETTLE || state_next == HOLD;
      cal        <= state_next == BIAS || (cal && state_next != HOLD);
      track      <= state_next == BIAS || (state_next == SEARCH && count_next < 3'd3);
      reset_rise <= state_next == BIAS || (state_next == SEARCH && count_next < 3'd4);
      step       <= state_next == SEARCH && count_next >= 3'd4;
      strobe     <= state_next == SEARCH && count_next == LAST_PHASE;
      done       <= state_next == HOLD;
    end

  // comparator reset release
  // The reset is released on the falling edge in the middle of the hold cycle,
  // after the gate switches have opened, so the sampled baseline includes
  // their charge.
  always_ff @(negedge clk or negedge reset_n)
    if (!reset_n)
      reset_fall <= 1'b0;
    else
      reset_fall <= state == SEARCH && count == 3'd3;

  // The two flops never change on the same edge, so the gate cannot glitch.
  assign rst = reset_rise & ~reset_fall;

endmodule
