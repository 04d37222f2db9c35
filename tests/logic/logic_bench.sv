// rubvco self-test logic bench around the model
`timescale 1ns / 10fs

`ifndef MODEL_PARAMS
`define MODEL_PARAMS "tests/cases/rubvco_model_tt.params"
`endif

module logic_bench;

  localparam int Codes = 8;
  localparam int WordBits = 12;
  localparam int LongGate = 256;
  localparam int ShortGate = 8;
  localparam int CountFull = 4095;
  localparam int WindowLow = 640;
  localparam int WindowHigh = 1440;
  localparam real RefPeriodNs = 25.0;
  localparam real GateOpensNs = 8 * RefPeriodNs;
  localparam real LongGateNs = LongGate * RefPeriodNs;

  // The reference edges sit half a picosecond off the picosecond grid on which
  // the model and the tester pins move, so no clk_div edge can share a time
  // step with a gate edge.
  localparam real RefOffsetNs = 0.0005;
  localparam real TesterDelayNs = 1.0 - RefOffsetNs;
  localparam real TieNs = 0.0001;

  // Give up after this much simulated time
  localparam real WatchdogNs = 3.0e6;

  // Tester pins
  logic        ref_clk = 1'b0;
  logic        rst_n = 1'b0;
  logic        test_mode = 1'b0;
  logic        short_gate = 1'b0;
  logic [2:0]  band_in = 3'd0;
  logic [11:0] limit_high = 12'd0;
  logic [11:0] limit_low = 12'd0;

  // Self-test outputs
  logic [2:0]  band;
  logic        scan_out;
  logic        scan_valid;
  logic        pass;
  logic        done;
  logic        gate_retimed;

  // Model pins
  real         vdd;
  real         temp;
  real         vtune;
  logic        en;
  logic        model_clk;
  real         f_vco;
  real         amplitude;
  real         pn_1mhz;

  // Clock fed to the self-test
  logic        own_clk = 1'b0;
  logic        use_model = 1'b1;
  logic        clk_div;
  assign clk_div = use_model ? model_clk : own_clk;

  rubvco_selftest selftest (.*);

  rubvco_model #(.PARAMS(`MODEL_PARAMS)) model (
      .vdd      (vdd),
      .temp     (temp),
      .vtune    (vtune),
      .en       (en),
      .band     (band),
      .clk_div  (model_clk),
      .f_vco    (f_vco),
      .amplitude(amplitude),
      .pn_1mhz  (pn_1mhz)
  );

  // Bench state
  int  checks = 0;
  int  failures = 0;
  int  cases = 0;
  int  case_failures = 0;
  bit  recording = 1'b0;
  real ref_edges[$];
  real clk_edges[$];
  logic [6:0] samples[$];
  int  own_counts[Codes];
  int  expected[Codes];
  int  words[$];
  int  nominal[Codes];
  int  nominal_high;
  int  nominal_low;
  real closest_ns;

  // Generate the reference clock
  initial begin
    #(RefOffsetNs);
    forever #(RefPeriodNs / 2.0) ref_clk = ~ref_clk;
  end

  // Record what the self-test is fed and what it drives
  // Samples are taken on falling ref_clk edges, halfway between the edges at
  // which the logic changes.
  always @(posedge ref_clk) if (recording) ref_edges.push_back($realtime);
  always @(posedge clk_div) if (recording) clk_edges.push_back($realtime);
  always @(negedge ref_clk)
    if (recording) samples.push_back({band, scan_out, scan_valid, pass, done});

  // Generate the bench's own clock
  // Every band change restarts the phase so that the rising edges sit half a
  // period inside each edge of the gate that follows 8 reference cycles later.
  // A window of length N periods then holds exactly N rising edges. A code
  // with a count of 0 is a dead band, and the clock holds its level.
  function automatic real next_ref_edge(input real now);
    real first;
    first = RefOffsetNs + RefPeriodNs / 2.0;
    return first + RefPeriodNs * $ceil((now - first) / RefPeriodNs - 1.0e-6);
  endfunction

  int  own_epoch = 0;
  real own_gate_ns = LongGateNs;
  real own_change_at = 0.0;

  always @(band or test_mode) begin
    own_epoch++;
    own_change_at = $realtime;
  end

  always begin : own_clock_source
    int epoch;
    logic [2:0] code;
    real anchor;
    real half;
    real edge_at;
    longint step;
    epoch = own_epoch;
    code = band;
    anchor = next_ref_edge(own_change_at) + GateOpensNs;
    if (own_counts[code] <= 0) begin
      @(own_epoch);
    end else begin
      half = own_gate_ns / own_counts[code] / 2.0;
      step = longint'($floor(($realtime - anchor) / half + 1.0e-9)) + 1;
      while (own_epoch == epoch) begin
        edge_at = anchor + half * step;
        #(edge_at - $realtime);
        if (own_epoch == epoch) own_clk = step[0];
        step++;
      end
    end
  end

  initial begin
    #(WatchdogNs);
    $display("logic bench: time-out after %0.0f ns", WatchdogNs);
    $fatal(1, "logic bench stopped early");
  end

  // Count one check
  task automatic check(input bit condition, input string what);
    checks++;
    if (!condition) begin
      failures++;
      case_failures++;
      $display("  FAIL: %s", what);
    end
  endtask

  task automatic wait_ref(input int cycles);
    repeat (cycles) @(posedge ref_clk);
  endtask

  // Move to the next tester slot, 1 ns after a falling ref_clk edge
  task automatic tester_slot();
    @(negedge ref_clk);
    #(TesterDelayNs);
  endtask

  function automatic real distance(input real first, input real second);
    return first > second ? first - second : second - first;
  endfunction

  // Judge a set of counts by the pass rules
  function automatic bit rules_pass(input bit short, input int high, input int low);
    bit result;
    result = !short && expected[0] >= high && expected[Codes - 1] <= low;
    for (int code = 0; code < Codes; code++) begin
      if (expected[code] < WindowLow || expected[code] > WindowHigh) result = 1'b0;
      if (code > 0 && expected[code] >= expected[code - 1]) result = 1'b0;
    end
    return result;
  endfunction

  // Start a sequence at the next tester slot
  // The next rising ref_clk edge is then the first one with test_mode high.
  task automatic start_sequence(input bit short);
    tester_slot();
    ref_edges.delete();
    clk_edges.delete();
    samples.delete();
    short_gate = short;
    test_mode = 1'b1;
    recording = 1'b1;
  endtask

  // Compute the expected counts from the recorded edges
  // The counter holds the clk_div rising edges in (opens, closes], where the
  // gate opens and closes on ref_clk edges. The two retiming flops delay both
  // ends of the window by the same two clk_div edges, so the count is the
  // same as that of the unretimed gate.
  task automatic expect_counts(input int gate_cycles, input int last_code);
    int first;
    int band_cycles;
    real opens;
    real closes;
    band_cycles = gate_cycles + 12;
    closest_ns = 1.0e9;
    first = 0;
    for (int code = 0; code <= last_code; code++) begin
      opens = ref_edges[code * band_cycles + 8];
      closes = ref_edges[code * band_cycles + 8 + gate_cycles];
      expected[code] = 0;
      while (first < clk_edges.size() && clk_edges[first] <= opens) begin
        if (opens - clk_edges[first] < closest_ns) closest_ns = opens - clk_edges[first];
        first++;
      end
      if (first < clk_edges.size() && clk_edges[first] - opens < closest_ns)
        closest_ns = clk_edges[first] - opens;
      for (int index = first; index < clk_edges.size() && clk_edges[index] <= closes + 50.0;
           index++) begin
        if (clk_edges[index] <= closes) expected[code]++;
        if (distance(clk_edges[index], closes) < closest_ns)
          closest_ns = distance(clk_edges[index], closes);
      end
      if (expected[code] > CountFull) expected[code] = CountFull;
    end
  endtask

  // Check every recorded sample against the planned sequence
  task automatic check_samples(input string name, input bit short, input bit expect_pass,
                               input int last_sample);
    int gate_cycles;
    int band_cycles;
    int done_cycle;
    int code;
    int band_errors;
    int valid_errors;
    int done_errors;
    int pass_errors;
    int word;
    int bits;
    logic [2:0] want_band;
    logic want_valid;
    logic [6:0] sample;
    gate_cycles = short ? ShortGate : LongGate;
    band_cycles = gate_cycles + 12;
    done_cycle = Codes * band_cycles + 13;
    band_errors = 0;
    valid_errors = 0;
    done_errors = 0;
    pass_errors = 0;
    words.delete();
    word = 0;
    bits = 0;
    for (int n = 0; n < last_sample && n < samples.size(); n++) begin
      sample = samples[n];
      code = n / band_cycles;
      if (code > Codes - 1) code = Codes - 1;
      want_band = code[2:0];
      want_valid = n >= band_cycles && n < (Codes + 1) * band_cycles &&
                   n % band_cycles < WordBits;
      if (sample[6:4] !== want_band) band_errors++;
      if (sample[2] !== want_valid) valid_errors++;
      if (sample[0] !== (n >= done_cycle)) done_errors++;
      if (sample[1] !== (n >= done_cycle && expect_pass)) pass_errors++;
      if (sample[2] === 1'b1) begin
        word = (word << 1) | (sample[3] === 1'b1);
        bits++;
        if (sample[3] !== 1'b0 && sample[3] !== 1'b1) valid_errors++;
        if (bits == WordBits) begin
          words.push_back(word);
          word = 0;
          bits = 0;
        end
      end
    end
    check(band_errors == 0, $sformatf("%s: band wrong in %0d cycles", name, band_errors));
    check(valid_errors == 0, $sformatf("%s: scan_valid wrong in %0d cycles", name, valid_errors));
    check(done_errors == 0, $sformatf("%s: done wrong in %0d cycles", name, done_errors));
    check(pass_errors == 0, $sformatf("%s: pass wrong in %0d cycles (expected %0b)", name,
                                      pass_errors, expect_pass));
  endtask

  // Check the words of one recorded sequence
  task automatic check_words(input string name, input int count);
    check(words.size() == count, $sformatf("%s: %0d scan words, expected %0d", name,
                                           words.size(), count));
    for (int code = 0; code < count && code < words.size(); code++)
      check(words[code] == expected[code], $sformatf("%s: code %0d word %0d, expected %0d",
                                                     name, code, words[code], expected[code]));
    check(closest_ns > TieNs, $sformatf("%s: a clk_div edge shares a time step with a gate edge",
                                        name));
  endtask

  task automatic report_counts(input int high, input int low);
    string counts;
    counts = "";
    for (int code = 0; code < Codes; code++) counts = {counts, $sformatf(" %0d", expected[code])};
    $display("  counts%s, limits %0d and %0d, pass %0b, closest clk_div edge %.2f ps", counts,
             high, low, pass, closest_ns * 1000.0);
  endtask

  // Run one whole sequence and check it
  task automatic run_sequence(input string name, input bit short, input int high,
                              input int low, input bit intended);
    int gate_cycles;
    int done_cycle;
    bit expect_pass;
    gate_cycles = short ? ShortGate : LongGate;
    done_cycle = Codes * (gate_cycles + 12) + 13;
    limit_high = high[11:0];
    limit_low = low[11:0];
    start_sequence(short);
    wait_ref(done_cycle + 16);
    @(negedge ref_clk);
    recording = 1'b0;

    expect_counts(gate_cycles, Codes - 1);
    expect_pass = rules_pass(short, high, low);
    check_samples(name, short, expect_pass, samples.size());
    check_words(name, Codes);
    check(expect_pass == intended, $sformatf("%s: the counts give pass %0b, the case wants %0b",
                                             name, expect_pass, intended));
    report_counts(high, low);
  endtask

  // Leave test mode and check that the outputs clear
  task automatic end_sequence(input string name);
    tester_slot();
    test_mode = 1'b0;
    short_gate = 1'b0;
    wait_ref(1);
    @(negedge ref_clk);
    check(done === 1'b0 && pass === 1'b0 && scan_valid === 1'b0 && band === band_in,
          $sformatf("%s: after test_mode falls done %b pass %b scan_valid %b band %0d", name,
                    done, pass, scan_valid, band));
    wait_ref(4);
  endtask

  task automatic begin_case(input string name);
    cases++;
    case_failures = 0;
    $display("Case %0d: %s", cases, name);
  endtask

  task automatic end_case();
    if (case_failures == 0) $display("Case %0d: ok", cases);
    else $display("Case %0d: %0d failures", cases, case_failures);
  endtask

  // Restart the model from a fixed state
  // The model is stopped just after a falling clk_div edge and started again
  // at a fixed reference phase with code 0 selected, so that runs that follow
  // a restart see the same clk_div edges.
  task automatic restart_model();
    use_model = 1'b1;
    band_in = 3'd0;
    wait_ref(4);
    @(negedge model_clk);
    en = 1'b0;
    wait_ref(20);
    tester_slot();
    en = 1'b1;
    wait_ref(40);
  endtask

  // Set the bench's own clock by the count that each code must read
  task automatic set_own_counts(input int c0, input int c1, input int c2, input int c3,
                                input int c4, input int c5, input int c6, input int c7);
    own_counts[0] = c0;
    own_counts[1] = c1;
    own_counts[2] = c2;
    own_counts[3] = c3;
    own_counts[4] = c4;
    own_counts[5] = c5;
    own_counts[6] = c6;
    own_counts[7] = c7;
    tester_slot();
    own_epoch++;
    own_change_at = $realtime;
    use_model = 1'b0;
    band_in = 3'd0;
    wait_ref(8);
  endtask

  // Run one case on the bench's own clock
  task automatic own_case(input string name, input bit short, input int high, input int low,
                          input bit intended);
    begin_case({name, " (own clock)"});
    own_gate_ns = (short ? ShortGate : LongGate) * RefPeriodNs;
    run_sequence(name, short, high, low, intended);
    for (int code = 0; code < Codes; code++)
      check(expected[code] == (own_counts[code] > CountFull ? CountFull : own_counts[code]),
            $sformatf("%s: the clock fed gives %0d edges at code %0d, the case wants %0d", name,
                      expected[code], code, own_counts[code]));
    end_sequence(name);
    end_case();
  endtask

  // Check the model cases against the nominal counts
  task automatic check_nominal(input string name);
    for (int code = 0; code < Codes; code++)
      check(expected[code] == nominal[code],
            $sformatf("%s: code %0d gives %0d edges after a restart, the nominal run %0d", name,
                      code, expected[code], nominal[code]));
  endtask

  // Estimate a long-gate count from the model frequency
  task automatic model_count(input int code, output real count);
    tester_slot();
    band_in = code[2:0];
    wait_ref(4);
    count = f_vco / 16.0 * LongGateNs * 1.0e-9;
  endtask

  initial begin
    real estimate_high;
    real estimate_low;
    int stop_cycle;

    // Reset with the model at typical
    vdd = 1.8;
    temp = 27.0;
    vtune = 0.8;
    en = 1'b1;
    for (int code = 0; code < Codes; code++) own_counts[code] = 0;
    $display("Resetting");
    wait_ref(4);
    tester_slot();
    rst_n = 1'b1;
    wait_ref(4);

    // Set the nominal limits 8 counts inside the model's codes 0 and 7
    model_count(0, estimate_high);
    model_count(Codes - 1, estimate_low);
    nominal_high = int'($floor(estimate_high)) - 8;
    nominal_low = int'($ceil(estimate_low)) + 8;
    $display("Model at typical: code 0 about %.1f counts, code 7 about %.1f counts",
             estimate_high, estimate_low);

    // Nominal part
    begin_case("nominal part (model)");
    restart_model();
    run_sequence("nominal", 1'b0, nominal_high, nominal_low, 1'b1);
    for (int code = 0; code < Codes; code++) nominal[code] = expected[code];
    end_sequence("nominal");
    end_case();

    // Counts exactly at each limit, then one count past each
    begin_case("counts at both limits (model)");
    restart_model();
    run_sequence("at limits", 1'b0, nominal[0], nominal[Codes - 1], 1'b1);
    check_nominal("at limits");

    // Reset after a pass
    tester_slot();
    rst_n = 1'b0;
    #1;
    check(pass === 1'b0 && done === 1'b0 && scan_valid === 1'b0,
          $sformatf("reset after a pass: pass %b done %b scan_valid %b", pass, done, scan_valid));
    test_mode = 1'b0;
    wait_ref(2);
    tester_slot();
    rst_n = 1'b1;
    wait_ref(4);
    end_case();

    begin_case("code 0 one count under limit_high (model)");
    restart_model();
    run_sequence("under limit_high", 1'b0, nominal[0] + 1, nominal[Codes - 1], 1'b0);
    check_nominal("under limit_high");
    end_sequence("under limit_high");
    end_case();

    begin_case("code 7 one count over limit_low (model)");
    restart_model();
    run_sequence("over limit_low", 1'b0, nominal[0], nominal[Codes - 1] - 1, 1'b0);
    check_nominal("over limit_low");
    end_sequence("over limit_low");
    end_case();

    // Short gate with the widest limits
    begin_case("short gate (model)");
    restart_model();
    run_sequence("short gate", 1'b1, 0, CountFull, 1'b0);
    end_sequence("short gate");
    end_case();

    // Drop test_mode while code 4 is counting, then run again
    begin_case("test_mode dropped at code 4 and raised again (model)");
    restart_model();
    limit_high = nominal_high[11:0];
    limit_low = nominal_low[11:0];
    stop_cycle = 4 * (LongGate + 12) + 8 + 100;
    start_sequence(1'b0);
    wait_ref(stop_cycle);
    tester_slot();
    test_mode = 1'b0;
    recording = 1'b0;
    expect_counts(LongGate, 3);
    check_samples("before the drop", 1'b0, 1'b0, stop_cycle);
    check_words("before the drop", 4);
    wait_ref(1);
    @(negedge ref_clk);
    check(done === 1'b0 && pass === 1'b0 && scan_valid === 1'b0 && band === band_in,
          $sformatf("after the drop: done %b pass %b scan_valid %b band %0d", done, pass,
                    scan_valid, band));
    wait_ref(6);
    run_sequence("after the drop", 1'b0, nominal_high, nominal_low, 1'b1);
    end_sequence("after the drop");
    end_case();

    // Reset while code 5 is counting, with test_mode held high
    begin_case("reset at code 5 with test_mode high (model)");
    restart_model();
    limit_high = nominal_high[11:0];
    limit_low = nominal_low[11:0];
    stop_cycle = 5 * (LongGate + 12) + 8 + 60;
    start_sequence(1'b0);
    wait_ref(stop_cycle);
    tester_slot();
    rst_n = 1'b0;
    recording = 1'b0;
    #1;
    check(done === 1'b0 && pass === 1'b0 && scan_valid === 1'b0 && scan_out === 1'b0 &&
          band === 3'd0 && gate_retimed === 1'b0,
          $sformatf("in reset: done %b pass %b scan_valid %b scan_out %b band %0d gate_retimed %b",
                    done, pass, scan_valid, scan_out, band, gate_retimed));
    expect_counts(LongGate, 4);
    check_samples("before the reset", 1'b0, 1'b0, stop_cycle);
    check_words("before the reset", 5);
    wait_ref(4);

    // The first rising ref_clk edge after the release starts the new sequence.
    @(negedge ref_clk);
    #(TesterDelayNs);
    ref_edges.delete();
    clk_edges.delete();
    samples.delete();
    rst_n = 1'b1;
    recording = 1'b1;
    wait_ref(Codes * (LongGate + 12) + 13 + 16);
    @(negedge ref_clk);
    recording = 1'b0;
    expect_counts(LongGate, Codes - 1);
    check_samples("after the reset", 1'b0, rules_pass(1'b0, nominal_high, nominal_low),
                  samples.size());
    check_words("after the reset", Codes);
    check(rules_pass(1'b0, nominal_high, nominal_low), "after the reset: the counts do not pass");
    report_counts(nominal_high, nominal_low);
    end_sequence("after the reset");
    end_case();

    // Cases on the bench's own clock
    set_own_counts(1090, 1059, 1028, 997, 966, 935, 904, 873);
    own_case("own nominal", 1'b0, 1050, 900, 1'b1);

    set_own_counts(1090, 1059, 1028, 997, 966, 935, 904, 873);
    own_case("short gate with counts that pass a long gate", 1'b1, 1050, 900, 1'b0);

    set_own_counts(0, 1059, 1028, 997, 966, 935, 904, 873);
    own_case("dead band at code 0", 1'b0, 0, CountFull, 1'b0);

    set_own_counts(1090, 1059, 1028, 0, 966, 935, 904, 873);
    own_case("dead band at code 3", 1'b0, 1050, 900, 1'b0);

    set_own_counts(1090, 1059, 1028, 997, 966, 935, 904, 0);
    own_case("dead band at code 7", 1'b0, 1050, 900, 1'b0);

    set_own_counts(3360, 1059, 1028, 997, 966, 935, 904, 873);
    own_case("code 0 in the upper mode (8.4 GHz)", 1'b0, 1050, 900, 1'b0);

    set_own_counts(1090, 1059, 1028, 966, 997, 935, 904, 873);
    own_case("codes 3 and 4 out of order", 1'b0, 1050, 900, 1'b0);

    set_own_counts(1090, 1090, 1028, 997, 966, 935, 904, 873);
    own_case("equal counts at codes 0 and 1", 1'b0, 1050, 900, 1'b0);

    set_own_counts(1090, 1059, 1028, 997, 966, 935, 904, 904);
    own_case("equal counts at codes 6 and 7", 1'b0, 1050, 904, 1'b0);

    set_own_counts(1090, 1059, 1028, 997, 996, 935, 904, 873);
    own_case("one count between codes 3 and 4", 1'b0, 1050, 900, 1'b1);

    set_own_counts(1440, 1300, 1200, 1100, 1000, 900, 800, 640);
    own_case("counts at both window edges", 1'b0, 1440, 640, 1'b1);

    set_own_counts(1441, 1300, 1200, 1100, 1000, 900, 800, 700);
    own_case("code 0 one count over the window", 1'b0, 1400, 700, 1'b0);

    set_own_counts(1300, 1200, 1100, 1000, 900, 800, 700, 639);
    own_case("code 7 one count under the window", 1'b0, 1300, 700, 1'b0);

    set_own_counts(4480, 2560, 2400, 2240, 2080, 1920, 1760, 1600);
    own_case("clk_div at 700 MHz down to 250 MHz, code 0 saturated", 1'b0, 0, CountFull, 1'b0);

    $display("logic bench: %0d cases, %0d checks, %0d failures", cases, checks, failures);
    $finish;
  end

endmodule
