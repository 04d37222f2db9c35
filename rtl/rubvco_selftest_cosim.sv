// rubvco self-test co-simulation wrapper
`timescale 1ns / 1ps

// vlnggen does not keep the source port order, so every pin is carried in one
// input and one output vector. The first node of a d_cosim port list is the
// most significant bit. Keep each vector at 32 bits or fewer, because the
// vlnggen glue sets and reads bits with a plain int shift.
//
// | bits       | signal          |
// |------------|-----------------|
// | in[31]     | ref_clk         |
// | in[30]     | clk_div         |
// | in[29]     | rst_n           |
// | in[28]     | test_mode       |
// | in[27]     | short_gate      |
// | in[26:24]  | band_in[2:0]    |
// | in[23:12]  | limit_high[11:0]|
// | in[11:0]   | limit_low[11:0] |
// | out[7:5]   | band[2:0]       |
// | out[4]     | scan_out        |
// | out[3]     | scan_valid      |
// | out[2]     | pass            |
// | out[1]     | done            |
// | out[0]     | gate_retimed    |

module rubvco_selftest_cosim (
    input  logic [31:0] in,
    output logic [7:0]  out
);

  rubvco_selftest selftest (
      .ref_clk     (in[31]),
      .clk_div     (in[30]),
      .rst_n       (in[29]),
      .test_mode   (in[28]),
      .short_gate  (in[27]),
      .band_in     (in[26:24]),
      .limit_high  (in[23:12]),
      .limit_low   (in[11:0]),
      .band        (out[7:5]),
      .scan_out    (out[4]),
      .scan_valid  (out[3]),
      .pass        (out[2]),
      .done        (out[1]),
      .gate_retimed(out[0])
  );

endmodule
