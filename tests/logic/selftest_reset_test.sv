// rubvco self-test reset test
`timescale 1ns / 1ps

module selftest_reset_test;

  localparam int Scenarios = 4;
  localparam int Outputs = 6;
  localparam real RefPeriodNs = 25.0;
  localparam real ReleaseNs = 200.3;
  localparam real EndNs = 70000.0;

  // Scenario settings, bit k for instance k
  localparam bit [Scenarios-1:0] Running = 4'b0011;
  localparam bit [Scenarios-1:0] StillLevel = 4'b1000;
  localparam bit [Scenarios-1:0] ModeInReset = 4'b0101;
  localparam bit [Scenarios-1:0] ShortGate = 4'b0110;

  logic ref_clk = 1'b0;
  logic fast_clk = 1'b0;
  logic rst_n;
  logic released = 1'b0;
  logic [Scenarios-1:0] clk_div;
  logic [Scenarios-1:0] test_mode;
  logic [Scenarios-1:0] short_gate;
  logic [2:0] band[Scenarios];
  logic [Scenarios-1:0] scan_out;
  logic [Scenarios-1:0] scan_valid;
  logic [Scenarios-1:0] pass;
  logic [Scenarios-1:0] done;
  logic [Scenarios-1:0] gate_retimed;
  bit [Outputs-1:0] unknown[Scenarios];
  int done_seen[Scenarios];

  // Drive reset from an initial block and not from a declaration, so that its
  // fall at time 0 is an event that the asynchronous resets see.
  initial rst_n = 1'b0;

  always #(RefPeriodNs / 2.0) ref_clk = ~ref_clk;
  always #3.271 fast_clk = ~fast_clk;

  for (genvar index = 0; index < Scenarios; index++) begin : scenario
    assign clk_div[index] = Running[index] ? fast_clk : StillLevel[index];
    assign short_gate[index] = ShortGate[index];

    rubvco_selftest selftest (
        .ref_clk     (ref_clk),
        .clk_div     (clk_div[index]),
        .rst_n       (rst_n),
        .test_mode   (test_mode[index]),
        .short_gate  (short_gate[index]),
        .band_in     (3'd5),
        .limit_high  (12'd1000),
        .limit_low   (12'd900),
        .band        (band[index]),
        .scan_out    (scan_out[index]),
        .scan_valid  (scan_valid[index]),
        .pass        (pass[index]),
        .done        (done[index]),
        .gate_retimed(gate_retimed[index])
    );

    // Note every output that is ever unknown after reset
    always @(released, band[index], scan_out[index], scan_valid[index], pass[index], done[index],
             gate_retimed[index], negedge ref_clk) begin
      if (released) begin
        if ($isunknown(band[index])) unknown[index][0] = 1'b1;
        if ($isunknown(scan_out[index])) unknown[index][1] = 1'b1;
        if ($isunknown(scan_valid[index])) unknown[index][2] = 1'b1;
        if ($isunknown(pass[index])) unknown[index][3] = 1'b1;
        if ($isunknown(done[index])) unknown[index][4] = 1'b1;
        if ($isunknown(gate_retimed[index])) unknown[index][5] = 1'b1;
      end
    end

    always @(posedge done[index]) done_seen[index]++;
  end

  initial begin
    int total;
    string names;
    string clock;
    foreach (unknown[index]) unknown[index] = '0;
    foreach (done_seen[index]) done_seen[index] = 0;
    test_mode = ModeInReset;

    // Release reset away from the clock edges
    $display("Holding reset from time 0");
    #(ReleaseNs);
    rst_n = 1'b1;
    released = 1'b1;
    $display("Released reset at %.1f ns", ReleaseNs);

    // Start the scenarios that waited in normal mode
    #(20.0 * RefPeriodNs);
    test_mode = '1;
    $display("Running the self-test sequences");
    #(EndNs - $realtime);

    // Report
    total = 0;
    for (int index = 0; index < Scenarios; index++) begin
      names = "";
      if (unknown[index][0]) names = {names, " band"};
      if (unknown[index][1]) names = {names, " scan_out"};
      if (unknown[index][2]) names = {names, " scan_valid"};
      if (unknown[index][3]) names = {names, " pass"};
      if (unknown[index][4]) names = {names, " done"};
      if (unknown[index][5]) names = {names, " gate_retimed"};
      if (names == "") names = " none";
      total += $countones(unknown[index]);
      if (Running[index]) clock = "running";
      else if (StillLevel[index]) clock = "held high";
      else clock = "held low";
      $display("Scenario %0d (clk_div %s, test_mode %0s in reset, %0s gate): done %0d times, unknown:%s",
               index, clock, ModeInReset[index] ? "high" : "low", ShortGate[index] ? "short" : "long",
               done_seen[index], names);
    end

    // A sequence that did not finish leaves outputs untested
    foreach (done_seen[index])
      if (done_seen[index] != 1) $fatal(1, "scenario %0d: done rose %0d times", index, done_seen[index]);
    $display("reset test: %0d unknown outputs", total);
    $finish;
  end

endmodule
