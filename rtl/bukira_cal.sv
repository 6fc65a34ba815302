// Wake-up sequencer and g2 search of the Bukira receiver.
// After enable is synchronised the analog biases get 15 clocks to start, then a
// successive-approximation search trims the pMOS gate bias code, MSB first, in
// frames of 23 clocks (4 settle, 2 auto-zero, 8 step cycles of 2 clocks, 1
// compare). The detector samples the baseband at the end of each step and
// no-step clock, on the edge that moves the step; the step drivers lag the
// logic by a chain of delay gates, so the sample is taken first. The
// comparator fires in the second half of the compare clock. Restore mode
// applies code_in and finishes without a search; test mode runs frames without
// end and takes code_in at the start of each. External test mode does the same
// with the step injector off (step_en low), so that a step applied from
// outside at the baseband pins is the only one.
// A comparator result of 1 means the summed baseband common mode is higher
// without the step than with it, which is a positive g2. A positive g2 raises
// the code, because a higher code (higher vbp) lowers both overdrives and with
// them g'mp - g'mn.
`timescale 1ns / 1ps

module bukira_cal (
    input  logic       clk,
    input  logic       enable,
    input  logic [1:0] mode,
    input  logic [5:0] code_in,
    input  logic       cmp,
    output logic [5:0] code,
    output logic       done,
    output logic       rc_short,
    output logic       src_p,
    output logic       snk_n,
    output logic       step_en,
    output logic       det_en,
    output logic       az,
    output logic       sum,
    output logic       cmp_clk,
    output logic       lo_en,
    output logic       mix_on
);

  localparam logic [1:0] MODE_CALIBRATE = 2'd0;
  localparam logic [1:0] MODE_RESTORE   = 2'd1;
  localparam logic [1:0] MODE_TEST      = 2'd2;
  localparam logic [1:0] MODE_EXTERNAL  = 2'd3;

  localparam int START_CLOCKS = 15;
  localparam int SETTLE_CLOCKS = 4;
  localparam int AZ_FIRST = 4;
  localparam int STEP_FIRST = 6;
  localparam int STEP_LAST = 21;
  localparam int COMPARE = 22;

  typedef enum logic [2:0] {
    IDLE,
    START,
    FRAME,
    FINAL,
    READY
  } state_t;

  // enable synchroniser
  logic enable_meta, enable_sync;
  always_ff @(posedge clk or negedge enable) begin
    if (!enable) begin
      enable_meta <= 1'b0;
      enable_sync <= 1'b0;
    end else begin
      enable_meta <= 1'b1;
      enable_sync <= enable_meta;
    end
  end

  // clock gate
  // The latch is open while clk is low, so the gated clock never gets a short
  // pulse. The clock stops after done in calibrate and restore modes, and in
  // power-down once the sequencer has fallen back to IDLE.
  state_t state;
  logic   clock_run, clock_open, gclk;
  assign clock_run = enable_sync ? (state != READY) : (state != IDLE);
  always_latch begin
    if (!clk) clock_open = clock_run;
  end
  assign gclk = clk & clock_open;

  // sequencer
  logic [1:0] mode_q;
  logic [4:0] count;
  logic [2:0] bit_index;
  logic [5:0] result;
  logic [5:0] code_q;
  logic       step_clock;
  logic       cmp_frame, cmp_late;

  function automatic logic [5:0] trial_code(input logic [5:0] decided, input logic [2:0] index);
    trial_code = decided | (6'd1 << index);
  endfunction

  always_ff @(posedge gclk or negedge enable_sync) begin
    if (!enable_sync) begin
      state     <= IDLE;
      mode_q    <= MODE_CALIBRATE;
      count     <= '0;
      bit_index <= 3'd5;
      result    <= '0;
      code_q    <= '0;
    end else begin
      count <= count + 5'd1;
      case (state)
        IDLE: begin
          state  <= START;
          mode_q <= mode;
          count  <= '0;
          code_q <= (mode == MODE_CALIBRATE) ? trial_code('0, 3'd5) : code_in;
        end
        START: begin
          if (count == START_CLOCKS - 1) begin
            count <= '0;
            if (mode_q == MODE_RESTORE) state <= FINAL;
            else state <= FRAME;
          end
        end
        FRAME: begin
          if (count == COMPARE) begin
            count <= '0;
            if (mode_q == MODE_TEST || mode_q == MODE_EXTERNAL) code_q <= code_in;
            if (mode_q == MODE_CALIBRATE) begin
              if (cmp) result[bit_index] <= 1'b1;
              if (bit_index == 3'd0) begin
                state  <= FINAL;
                code_q <= result | (cmp ? 6'd1 : 6'd0);
              end else begin
                bit_index <= bit_index - 3'd1;
                code_q    <= trial_code(result | (cmp ? (6'd1 << bit_index) : 6'd0), 3'(bit_index - 3'd1));
              end
            end
          end
        end
        FINAL: begin
          if (count == SETTLE_CLOCKS - 1) begin
            count <= '0;
            state <= READY;
          end
        end
        READY: count <= count;
        default: state <= IDLE;
      endcase
    end
  end

  // analog controls
  // Registered from the state so that the kit buffers see no decode glitches.
  // In IDLE the mode pins apply; from START on, the mode latched at wake-up.
  logic [1:0] mode_now;
  logic in_frame, finishing, searching, injecting;
  assign mode_now   = (state == IDLE) ? mode : mode_q;
  assign in_frame   = (state == FRAME);
  assign finishing  = (state == FINAL) && (count == SETTLE_CLOCKS - 1);
  assign searching  = (state == IDLE || state == START || state == FRAME) && mode_now != MODE_RESTORE;
  assign injecting  = searching && mode_now != MODE_EXTERNAL;
  assign step_clock = in_frame && (count >= STEP_FIRST) && (count <= STEP_LAST) && !count[0];

  always_ff @(posedge gclk or negedge enable_sync) begin
    if (!enable_sync) begin
      rc_short <= 1'b0;
      step_en  <= 1'b0;
      det_en   <= 1'b0;
      src_p    <= 1'b0;
      snk_n    <= 1'b0;
      az       <= 1'b0;
      sum      <= 1'b0;
      cmp_frame <= 1'b0;
      done     <= 1'b0;
      lo_en    <= 1'b0;
      mix_on   <= 1'b0;
    end else begin
      rc_short <= !(finishing || state == READY);
      step_en  <= injecting && !(in_frame && count == COMPARE && mode_q == MODE_CALIBRATE && bit_index == 3'd0);
      det_en   <= searching && !(in_frame && count == COMPARE && mode_q == MODE_CALIBRATE && bit_index == 3'd0);
      az       <= in_frame && (count == AZ_FIRST - 1 || count == AZ_FIRST);
      sum      <= step_clock;
      cmp_frame <= in_frame && (count == COMPARE - 1);
      done     <= finishing || state == READY;
      lo_en    <= finishing || state == READY;
      // The switch bias comes up while the gate shorts still hold, so the
      // charge it moves settles before the TIAs are released.
      mix_on   <= state == FINAL || state == READY;
      // Steering for the clock that starts now: the step polarity alternates
      // from cycle to cycle, and without the step source and sink share inp.
      if (in_frame && count >= STEP_FIRST - 1 && count <= STEP_LAST - 1 && count[0]) begin
        src_p <= !count[1];
        snk_n <= !count[1];
      end else begin
        src_p <= 1'b1;
        snk_n <= 1'b0;
      end
    end
  end

  // compare in the second half of the compare clock
  // The last sum window closes on the edge that starts this clock, so the
  // integrator gets half a clock before the comparator fires.
  always_ff @(negedge gclk or negedge enable_sync) begin
    if (!enable_sync) cmp_late <= 1'b0;
    else cmp_late <= cmp_frame;
  end
  assign cmp_clk = cmp_frame & cmp_late;

  assign code = code_q;

endmodule
