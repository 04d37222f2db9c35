// rubvco self-test logic
`timescale 1ns / 1ps

module rubvco_selftest (
    input  logic        ref_clk,
    input  logic        clk_div,
    input  logic        rst_n,
    input  logic        test_mode,
    input  logic        short_gate,
    input  logic [2:0]  band_in,
    input  logic [11:0] limit_high,
    input  logic [11:0] limit_low,
    output logic [2:0]  band,
    output logic        scan_out,
    output logic        scan_valid,
    output logic        pass,
    output logic        done,
    output logic        gate_retimed
);

  localparam logic [7:0] SettleLast = 8'd7;
  localparam logic [7:0] ClearLast = 8'd3;
  localparam logic [7:0] LongGateLast = 8'd255;
  localparam logic [7:0] ShortGateLast = 8'd7;
  localparam logic [7:0] HoldLast = 8'd3;
  localparam logic [3:0] WordLast = 4'd11;
  localparam logic [2:0] LastCode = 3'd7;
  localparam logic [11:0] CountFull = 12'hfff;
  localparam logic [11:0] WindowLow = 12'd640;
  localparam logic [11:0] WindowHigh = 12'd1440;

  typedef enum logic [2:0] {
    Idle,
    Settle,
    Gate,
    Hold,
    Flush,
    Finished
  } state_t;

  state_t      state;
  logic [7:0]  timer;
  logic [2:0]  code;
  logic        short_latched;
  logic        gate;
  logic        clear;
  logic        take_count;
  logic [11:0] shift;
  logic [3:0]  bits_left;
  logic        gate_meta;
  logic        clear_meta;
  logic        count_clear;
  logic [11:0] count;
  logic [11:0] previous_count;
  logic        rules_met;
  logic        count_ok;

  // Band select
  assign band = test_mode ? code : band_in;

  // Reference-domain sequencer
  assign take_count = (state == Hold) && (timer == HoldLast);

  always_ff @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n) begin
      state <= Idle;
      timer <= '0;
      code <= '0;
      short_latched <= 1'b0;
      gate <= 1'b0;
      clear <= 1'b1;
      done <= 1'b0;
      pass <= 1'b0;
    end else if (!test_mode) begin
      state <= Idle;
      timer <= '0;
      code <= '0;
      gate <= 1'b0;
      clear <= 1'b1;
      done <= 1'b0;
      pass <= 1'b0;
    end else begin
      timer <= timer + 8'd1;
      case (state)
        Idle: begin
          short_latched <= short_gate;
          timer <= '0;
          state <= Settle;
        end

        // Release the clear 4 cycles before the gate so that the clk_div
        // synchroniser has let go of the counter before gate_retimed rises.
        Settle: begin
          if (timer == '0) clear <= 1'b1;
          if (timer == ClearLast) clear <= 1'b0;
          if (timer == SettleLast) begin
            timer <= '0;
            gate <= 1'b1;
            state <= Gate;
          end
        end

        Gate: begin
          if (timer == (short_latched ? ShortGateLast : LongGateLast)) begin
            timer <= '0;
            gate <= 1'b0;
            state <= Hold;
          end
        end

        Hold: begin
          if (take_count) begin
            timer <= '0;
            if (code == LastCode) begin
              state <= Flush;
            end else begin
              code <= code + 3'd1;
              state <= Settle;
            end
          end
        end

        Flush: begin
          if (!scan_valid) begin
            done <= 1'b1;
            pass <= rules_met && !short_latched;
            state <= Finished;
          end
        end

        Finished: timer <= '0;

        default: state <= Idle;
      endcase
    end
  end

  // Judge each count as it is taken
  // The fixed window keeps a dead band or one in the upper mode from passing
  // when the limits are set wide.
  always_comb begin
    count_ok = count >= WindowLow && count <= WindowHigh;
    if (code == '0) count_ok = count_ok && count >= limit_high;
    else count_ok = count_ok && count < previous_count;
    if (code == LastCode) count_ok = count_ok && count <= limit_low;
  end

  always_ff @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n) begin
      previous_count <= '0;
      rules_met <= 1'b0;
    end else if (test_mode && take_count) begin
      previous_count <= count;
      rules_met <= count_ok && (code == '0 || rules_met);
    end
  end

  // Scan shifter
  // The count is stable here because gate_retimed has been low for at least
  // two clk_div edges, so it is taken without a synchroniser.
  always_ff @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n) begin
      shift <= '0;
      bits_left <= '0;
      scan_valid <= 1'b0;
    end else if (!test_mode) begin
      shift <= '0;
      bits_left <= '0;
      scan_valid <= 1'b0;
    end else if (take_count) begin
      shift <= count;
      bits_left <= WordLast;
      scan_valid <= 1'b1;
    end else if (scan_valid) begin
      shift <= {shift[10:0], 1'b0};
      if (bits_left == '0) scan_valid <= 1'b0;
      else bits_left <= bits_left - 4'd1;
    end
  end

  assign scan_out = shift[11];

  // Gate retiming
  always_ff @(posedge clk_div or negedge rst_n) begin
    if (!rst_n) begin
      gate_meta <= 1'b0;
      gate_retimed <= 1'b0;
    end else begin
      gate_meta <= gate;
      gate_retimed <= gate_meta;
    end
  end

  // Counter clear synchroniser
  // Assertion is asynchronous so that a band with a dead VCO still reads 0.
  always_ff @(posedge clk_div or posedge clear) begin
    if (clear) begin
      clear_meta <= 1'b1;
      count_clear <= 1'b1;
    end else begin
      clear_meta <= 1'b0;
      count_clear <= clear_meta;
    end
  end

  // Saturating counter
  always_ff @(posedge clk_div or posedge count_clear) begin
    if (count_clear) count <= '0;
    else if (gate_retimed && count != CountFull) count <= count + 12'd1;
  end

endmodule
