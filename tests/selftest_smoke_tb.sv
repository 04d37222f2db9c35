// rubvco self-test smoke testbench
`timescale 1ns / 1ps

module selftest_smoke_tb;

  localparam real RefPeriodNs = 25.0;
  localparam int WordBits = 12;
  localparam int Codes = 8;

  logic        ref_clk = 1'b0;
  logic        clk_div = 1'b0;
  logic        rst_n = 1'b0;
  logic        test_mode = 1'b0;
  logic        short_gate = 1'b0;
  logic [2:0]  band_in = 3'd0;
  logic [11:0] limit_high = 12'd0;
  logic [11:0] limit_low = 12'd0;
  logic [2:0]  band;
  logic        scan_out;
  logic        scan_valid;
  logic        pass;
  logic        done;
  logic        gate_retimed;

  int passed = 0;
  int failed = 0;
  int dead_code = -1;
  int edges_by_code[Codes];
  int words[$];
  real gate_widths[$];
  real gate_rises[$];
  logic [11:0] word = '0;
  int bit_count = 0;
  int valid_run = 0;
  real gate_rise = 0.0;

  rubvco_selftest dut (.*);

  always #(RefPeriodNs / 2.0) ref_clk = ~ref_clk;

  // Divided VCO clock, held low in the dead band
  // The frequencies are off the 40 MHz grid so that the words are not all
  // whole multiples and a one-edge slip shows.
  function automatic real div_mhz(input int code);
    return 101.7 + 5.3 * code;
  endfunction

  always begin
    #(500.0 / div_mhz(band));
    if (band == dead_code) clk_div = 1'b0;
    else clk_div = ~clk_div;
  end

  // Count edges inside gate_retimed
  // This block runs before the nonblocking update at the same edge, so it sees
  // gate_retimed as it was before the edge, as the counter does.
  always @(posedge clk_div) if (gate_retimed) edges_by_code[band]++;

  always @(posedge gate_retimed) begin
    gate_rise = $realtime;
    gate_rises.push_back(gate_rise);
  end
  always @(negedge gate_retimed) gate_widths.push_back($realtime - gate_rise);

  // Decode scan words
  always @(negedge ref_clk) begin
    if (scan_valid) begin
      word = {word[10:0], scan_out};
      bit_count++;
      valid_run++;
      if (bit_count == WordBits) begin
        words.push_back(word);
        bit_count = 0;
      end
    end else if (valid_run != 0) begin
      check(valid_run == WordBits, $sformatf("scan_valid high for %0d cycles", valid_run));
      valid_run = 0;
    end
  end

  task automatic check(input bit condition, input string what);
    if (condition) begin
      passed++;
    end else begin
      failed++;
      $display("FAIL: %s", what);
    end
  endtask

  task automatic wait_ref(input int cycles);
    repeat (cycles) @(posedge ref_clk);
  endtask

  // Run one test sequence
  task automatic run_sequence(input bit short, input int dead, input string name);
    int gate_cycles;
    int expected;
    real ideal;
    real start;
    real opens;
    int band_cycles;
    int window;
    gate_cycles = short ? 8 : 256;
    dead_code = dead;
    words.delete();
    gate_widths.delete();
    gate_rises.delete();
    band_cycles = gate_cycles + 12;
    foreach (edges_by_code[code]) edges_by_code[code] = 0;
    $display("Running %s sequence (%0d-cycle gate)", name, gate_cycles);

    @(posedge ref_clk);
    test_mode <= 1'b1;
    short_gate <= short;
    @(posedge ref_clk);
    start = $realtime;

    // Flip short_gate mid-test to show that it is latched
    wait_ref(30);
    short_gate <= !short;

    fork
      wait (done);
      wait_ref(Codes * (gate_cycles + 40) + 100);
    join_any
    disable fork;
    check(done === 1'b1, $sformatf("%s: done asserted", name));

    check(words.size() == Codes, $sformatf("%s: %0d scan words", name, words.size()));
    for (int code = 0; code < Codes && code < words.size(); code++) begin
      ideal = (code == dead) ? 0.0 : div_mhz(code) * gate_cycles * RefPeriodNs / 1000.0;
      expected = edges_by_code[code];
      $display("  code %0d: word %0d, edges in gate %0d, ideal %.1f", code, words[code],
               expected, ideal);
      check(words[code] == expected, $sformatf("%s code %0d: word %0d, edges %0d", name, code,
                                               words[code], expected));
      check(words[code] >= ideal - 1.0 && words[code] <= ideal + 1.0,
            $sformatf("%s code %0d: word %0d far from %.1f", name, code, words[code], ideal));
    end

    // Check when each gate opens
    // gate_retimed follows the reference-domain gate by up to two clk_div periods.
    window = 0;
    for (int code = 0; code < Codes && window < gate_rises.size(); code++) begin
      if (code == dead) continue;
      opens = start + (band_cycles * code + 8) * RefPeriodNs;
      check(gate_rises[window] > opens && gate_rises[window] <= opens + 2000.0 / div_mhz(code),
            $sformatf("%s code %0d: gate_retimed rises at %.2f ns, gate opens at %.2f ns", name,
                      code, gate_rises[window] - start, opens - start));
      window++;
    end

    foreach (gate_widths[index]) begin
      check(gate_widths[index] > gate_cycles * RefPeriodNs - 10.5 &&
            gate_widths[index] < gate_cycles * RefPeriodNs + 10.5,
            $sformatf("%s: gate_retimed width %.2f ns", name, gate_widths[index]));
    end

    // Hold done until test_mode falls
    wait_ref(20);
    check(done === 1'b1 && band == 3'd7 && scan_valid === 1'b0,
          $sformatf("%s: done held after the last word", name));
    test_mode <= 1'b0;
    short_gate <= 1'b0;
    wait_ref(2);
    check(done === 1'b0, $sformatf("%s: done cleared by test_mode", name));
    dead_code = -1;
    wait_ref(4);
  endtask

  initial begin
    $display("Resetting");
    wait_ref(3);
    rst_n <= 1'b1;
    wait_ref(3);

    // Check the normal-mode band mux
    $display("Checking normal mode");
    for (int code = 0; code < Codes; code++) begin
      band_in = code[2:0];
      #1;
      check(band == code[2:0], $sformatf("normal mode: band %0d for band_in %0d", band, code));
      check(scan_valid === 1'b0 && done === 1'b0 && pass === 1'b0,
            $sformatf("normal mode: scan_valid %b done %b pass %b", scan_valid, done, pass));
    end
    band_in = 3'd2;
    wait_ref(4);

    run_sequence(1'b1, -1, "short-gate");
    run_sequence(1'b0, -1, "long-gate");
    run_sequence(1'b1, 5, "short-gate, code 5 dead");

    check(band == band_in, "normal mode after test: band follows band_in");

    $display("%0d passed, %0d failed", passed, failed);
    if (failed != 0) $fatal(1, "self-test smoke test failed");
    $finish;
  end

endmodule
