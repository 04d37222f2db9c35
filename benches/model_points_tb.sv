// rubvco model at listed operating points
`timescale 1ns / 1ps

module model_points_tb;

  parameter PARAMS = "model.params";
  parameter POINTS = "model_points.txt";

  real vdd = 1.8;
  real temp = 27.0;
  real vtune = 0.8;
  logic en = 1'b1;
  logic iq_en = 1'b1;
  logic [2:0] band = 3'd0;
  logic clk_div, clk_i, clk_q;
  real f_vco, amplitude, pn_1mhz, image_rejection_db;

  rubvco_model #(.PARAMS(PARAMS)) vco (
      .vdd, .temp, .vtune, .en, .iq_en, .band, .clk_div, .clk_i, .clk_q, .f_vco, .amplitude, .pn_1mhz,
      .image_rejection_db);

  // evaluate each point and print it
  initial begin
    int fd, code, points;
    real tune, supply, celsius;
    points = 0;
    fd = $fopen(POINTS, "r");
    if (fd == 0) $fatal(1, "model_points_tb: cannot open %s", POINTS);
    #1;
    while ($fscanf(fd, "%d %g %g %g", code, tune, supply, celsius) == 4) begin
      band = code[2:0];
      vtune = tune;
      vdd = supply;
      temp = celsius;
      #1;
      $display("point %0d %.4f %.4f %.2f %.9e %.6e %.4f %.4f %.4f", code, tune, supply, celsius, f_vco, amplitude,
               pn_1mhz, vco.pn_leeson, vco.pn_bias);
      points++;
    end
    if (!$feof(fd)) $fatal(1, "model_points_tb: %s has an unreadable line after %0d points", POINTS, points);
    $fclose(fd);
    $display("iq %.4f %.5f %.4f", vco.iq_phase_error, vco.iq_gain_error, image_rejection_db);
    $display("points %0d", points);
    $finish;
  end

endmodule
