// rubvco model quadrature clocks
`timescale 1ns / 1ps

module model_iq_tb;

  parameter PARAMS = "iq.params";

  real vdd = 1.8;
  real temp = 27.0;
  real vtune = 0.8;
  logic en = 1'b1;
  logic iq_en = 1'b0;
  logic [2:0] band = 3'd3;
  logic clk_div, clk_i, clk_q;
  real f_vco, amplitude, pn_1mhz, image_rejection_db;
  real i_rise[0:399], q_rise[0:399];
  int i_count = 0;
  int q_count = 0;
  int toggles = 0;

  rubvco_model #(.PARAMS(PARAMS)) vco (
      .vdd, .temp, .vtune, .en, .iq_en, .band, .clk_div, .clk_i, .clk_q, .f_vco, .amplitude, .pn_1mhz,
      .image_rejection_db);

  // record rising edges
  always @(posedge clk_i) if (i_count < 400) i_rise[i_count++] = $realtime;
  always @(posedge clk_q) if (q_count < 400) q_rise[q_count++] = $realtime;
  always @(clk_i, clk_q) if (!iq_en) toggles++;

  // run with iq_en high, then low
  initial begin
    real period, lag;
    #5 iq_en = 1'b1;
    #100;
    if (i_count < 20 || q_count < 20) $fatal(1, "model_iq_tb: only %0d I and %0d Q edges", i_count, q_count);
    period = (i_rise[i_count-1] - i_rise[1]) / (i_count - 2);
    lag = 0.0;
    for (int k = 1; k < 11; k++) lag += q_rise[k] - i_rise[k];
    lag = lag / 10.0;
    if (q_rise[0] < i_rise[0]) $fatal(1, "model_iq_tb: Q rose before I");
    $display("quadrature %.6e %.6f %.6f %.6f", f_vco, period, lag, image_rejection_db);
    iq_en = 1'b0;
    #1 toggles = 0;
    #20;
    $display("rest %0d %0d %0d", clk_i, clk_q, toggles);
    $finish;
  end

endmodule
