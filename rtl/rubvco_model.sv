// rubvco real-number model
`timescale 1ns / 1ps

// PARAMS is left untyped because Icarus cannot bind a parent's parameter to a
// string-typed one.
module rubvco_model #(
    parameter PARAMS = "tests/cases/rubvco_model_tt.params"
) (
    input  real        vdd,
    input  real        temp,
    input  real        vtune,
    input  logic       en,
    input  logic       iq_en,
    input  logic [2:0] band,
    output logic       clk_div,
    output logic       clk_i,
    output logic       clk_q,
    output real        f_vco,
    output real        amplitude,
    output real        pn_1mhz,
    output real        image_rejection_db
);

  localparam int CoilPoints = 9;
  localparam int PrimaryAmps = 3;
  localparam int States = 4;
  localparam int NoisePoints = 11;
  localparam int Tunes = 7;
  localparam int BankAmps = 3;
  localparam int Codes = 8;
  localparam int BankSlopes = Codes * Tunes;
  localparam int Passes = 40;
  localparam real CurrentStep = 0.01;
  localparam real Pi = 3.141592653589793;
  localparam real Boltzmann = 1.380649e-23;
  localparam real OffsetHz = 1.0e6;
  localparam real Divide = 16.0;

  // Offsets of each sloped quantity in the slope tables, in file order
  localparam int OffsetL1 = 0;
  localparam int OffsetL2 = OffsetL1 + CoilPoints;
  localparam int OffsetK = OffsetL2 + CoilPoints;
  localparam int OffsetR1 = OffsetK + CoilPoints;
  localparam int OffsetR2 = OffsetR1 + CoilPoints;
  localparam int OffsetCoreC = OffsetR2 + CoilPoints;
  localparam int OffsetItail = OffsetCoreC + States * PrimaryAmps;
  localparam int OffsetLoadC = OffsetItail + States;
  localparam int OffsetLoadG = OffsetLoadC + PrimaryAmps;
  localparam int OffsetBankC = OffsetLoadG + PrimaryAmps;
  localparam int OffsetBankG = OffsetBankC + BankSlopes;
  localparam int Sloped = OffsetBankG + BankSlopes;

  // characterised blocks at the corner's own supply and temperature
  real vdd_char, temp_char;
  real coil_freq[CoilPoints];
  real coil_l1_char[CoilPoints], coil_l2_char[CoilPoints], coil_k_char[CoilPoints];
  real coil_r1_char[CoilPoints], coil_r2_char[CoilPoints];
  real primary_amp[PrimaryAmps];
  real core_c_char[States*PrimaryAmps], core_g[States*PrimaryAmps];
  real core_itail_char[States], core_gm[States], bias_vn[States];
  real noise_freq[NoisePoints], core_noise[States*NoisePoints];
  real load_c_char[PrimaryAmps], load_g_char[PrimaryAmps];
  real bank_vtune[Tunes], bank_amp[BankAmps], bank_freq;
  real bank_c_char[Codes*Tunes*BankAmps], bank_g_char[Codes*Tunes*BankAmps];
  real iq_phase_error, iq_gain_error;

  // slopes against supply and temperature, below and above the corner's own
  real per_v_down[Sloped], per_v_up[Sloped], per_c_down[Sloped], per_c_up[Sloped];

  // the same blocks moved to the present supply and temperature
  real coil_l1[CoilPoints], coil_l2[CoilPoints], coil_k[CoilPoints], coil_r1[CoilPoints], coil_r2[CoilPoints];
  real core_c[States*PrimaryAmps], core_itail[States];
  real load_c[PrimaryAmps], load_g[PrimaryAmps];
  real bank_c[Codes*Tunes*BankAmps], bank_g[Codes*Tunes*BankAmps];

  real row[];
  logic loaded = 1'b0;

  // the two phase-noise terms, for the characterisation benches
  real pn_leeson, pn_bias;

  // read one row of the parameter file
  task automatic read_row(input int fd, input string name, input int count);
    string key;
    int found;
    int items;
    real value;
    items = $fscanf(fd, "%s %d", key, found);
    if (items != 2 || key != name || found != count)
      $fatal(1, "rubvco_model: %s: expected row %s with %0d values, read '%s' %0d", PARAMS, name, count, key,
             found);
    row = new[count];
    for (int i = 0; i < count; i++) begin
      if ($fscanf(fd, "%g", value) != 1) $fatal(1, "rubvco_model: %s: row %s value %0d unreadable", PARAMS, name, i);
      row[i] = value;
    end
  endtask

  // read the four slope rows of one quantity
  task automatic read_slopes(input int fd, input string name, input int offset, input int count);
    read_row(fd, {name, "_per_v_down"}, count); for (int i = 0; i < count; i++) per_v_down[offset+i] = row[i];
    read_row(fd, {name, "_per_v_up"}, count); for (int i = 0; i < count; i++) per_v_up[offset+i] = row[i];
    read_row(fd, {name, "_per_c_down"}, count); for (int i = 0; i < count; i++) per_c_down[offset+i] = row[i];
    read_row(fd, {name, "_per_c_up"}, count); for (int i = 0; i < count; i++) per_c_up[offset+i] = row[i];
  endtask

  string header, corner, line;
  int fd;

  initial begin
    fd = $fopen(PARAMS, "r");
    if (fd == 0) $fatal(1, "rubvco_model: cannot open parameter file %s", PARAMS);

    // skip the comment lines above the header
    line = "#";
    while (line.len() > 0 && line[0] == "#") begin
      if ($fgets(line, fd) == 0) $fatal(1, "rubvco_model: %s is empty", PARAMS);
    end
    if ($sscanf(line, "%s %s", header, corner) != 2 || header != "rubvco_model_parameters")
      $fatal(1, "rubvco_model: %s is not a parameter file", PARAMS);

    read_row(fd, "vdd_v", 1); vdd_char = row[0];
    read_row(fd, "temp_c", 1); temp_char = row[0];
    read_row(fd, "coil_freq_hz", CoilPoints); foreach (coil_freq[i]) coil_freq[i] = row[i];
    read_row(fd, "coil_l1_h", CoilPoints); foreach (coil_l1_char[i]) coil_l1_char[i] = row[i];
    read_row(fd, "coil_l2_h", CoilPoints); foreach (coil_l2_char[i]) coil_l2_char[i] = row[i];
    read_row(fd, "coil_k", CoilPoints); foreach (coil_k_char[i]) coil_k_char[i] = row[i];
    read_row(fd, "coil_r1_ohm", CoilPoints); foreach (coil_r1_char[i]) coil_r1_char[i] = row[i];
    read_row(fd, "coil_r2_ohm", CoilPoints); foreach (coil_r2_char[i]) coil_r2_char[i] = row[i];
    read_row(fd, "primary_amp_v", PrimaryAmps); foreach (primary_amp[i]) primary_amp[i] = row[i];
    read_row(fd, "core_c_f", States * PrimaryAmps); foreach (core_c_char[i]) core_c_char[i] = row[i];
    read_row(fd, "core_g_s", States * PrimaryAmps); foreach (core_g[i]) core_g[i] = row[i];
    read_row(fd, "core_itail_a", States); foreach (core_itail_char[i]) core_itail_char[i] = row[i];
    read_row(fd, "core_gm_s", States); foreach (core_gm[i]) core_gm[i] = row[i];
    read_row(fd, "bias_vn_v", States); foreach (bias_vn[i]) bias_vn[i] = row[i];
    read_row(fd, "noise_freq_hz", NoisePoints); foreach (noise_freq[i]) noise_freq[i] = row[i];
    read_row(fd, "core_noise_a2_hz", States * NoisePoints); foreach (core_noise[i]) core_noise[i] = row[i];
    read_row(fd, "load_c_f", PrimaryAmps); foreach (load_c_char[i]) load_c_char[i] = row[i];
    read_row(fd, "load_g_s", PrimaryAmps); foreach (load_g_char[i]) load_g_char[i] = row[i];
    read_row(fd, "bank_vtune_v", Tunes); foreach (bank_vtune[i]) bank_vtune[i] = row[i];
    read_row(fd, "bank_amp_v", BankAmps); foreach (bank_amp[i]) bank_amp[i] = row[i];
    read_row(fd, "bank_freq_hz", 1); bank_freq = row[0];
    read_row(fd, "bank_c_f", Codes * Tunes * BankAmps); foreach (bank_c_char[i]) bank_c_char[i] = row[i];
    read_row(fd, "bank_g_s", Codes * Tunes * BankAmps); foreach (bank_g_char[i]) bank_g_char[i] = row[i];
    read_slopes(fd, "coil_l1_h", OffsetL1, CoilPoints);
    read_slopes(fd, "coil_l2_h", OffsetL2, CoilPoints);
    read_slopes(fd, "coil_k", OffsetK, CoilPoints);
    read_slopes(fd, "coil_r1_ohm", OffsetR1, CoilPoints);
    read_slopes(fd, "coil_r2_ohm", OffsetR2, CoilPoints);
    read_slopes(fd, "core_c_f", OffsetCoreC, States * PrimaryAmps);
    read_slopes(fd, "core_itail_a", OffsetItail, States);
    read_slopes(fd, "load_c_f", OffsetLoadC, PrimaryAmps);
    read_slopes(fd, "load_g_s", OffsetLoadG, PrimaryAmps);
    read_slopes(fd, "bank_c_f", OffsetBankC, BankSlopes);
    read_slopes(fd, "bank_g_s", OffsetBankG, BankSlopes);
    read_row(fd, "iq_phase_error_deg", 1); iq_phase_error = row[0];
    read_row(fd, "iq_gain_error_db", 1); iq_gain_error = row[0];
    read_row(fd, "end", 0);
    $fclose(fd);
    loaded = 1'b1;
  end

  // shift of one sloped value from the corner's own supply and temperature
  // Each side of the corner has its own slope, so a step characterised in
  // only one direction is carried on linearly.
  function automatic real shift(input int index, input real supply_step, input real temp_step);
    return (supply_step < 0.0 ? per_v_down[index] : per_v_up[index]) * supply_step
         + (temp_step < 0.0 ? per_c_down[index] : per_c_up[index]) * temp_step;
  endfunction

  // move every sloped block value to a supply and temperature
  task automatic apply_conditions(input real supply, input real celsius);
    real dv, dc;
    dv = supply - vdd_char;
    dc = celsius - temp_char;
    for (int i = 0; i < CoilPoints; i++) begin
      coil_l1[i] = coil_l1_char[i] + shift(OffsetL1 + i, dv, dc);
      coil_l2[i] = coil_l2_char[i] + shift(OffsetL2 + i, dv, dc);
      coil_k[i] = coil_k_char[i] + shift(OffsetK + i, dv, dc);
      coil_r1[i] = coil_r1_char[i] + shift(OffsetR1 + i, dv, dc);
      coil_r2[i] = coil_r2_char[i] + shift(OffsetR2 + i, dv, dc);
    end
    for (int i = 0; i < States * PrimaryAmps; i++) core_c[i] = core_c_char[i] + shift(OffsetCoreC + i, dv, dc);
    for (int i = 0; i < States; i++) core_itail[i] = core_itail_char[i] + shift(OffsetItail + i, dv, dc);
    for (int i = 0; i < PrimaryAmps; i++) begin
      load_c[i] = load_c_char[i] + shift(OffsetLoadC + i, dv, dc);
      load_g[i] = load_g_char[i] + shift(OffsetLoadG + i, dv, dc);
    end
    for (int i = 0; i < Codes * Tunes * BankAmps; i++) begin
      bank_c[i] = bank_c_char[i] + shift(OffsetBankC + i / BankAmps, dv, dc);
      bank_g[i] = bank_g_char[i] + shift(OffsetBankG + i / BankAmps, dv, dc);
    end
  endtask

  // place x on a grid: lower index and clamped fraction
  function automatic real clamp_fraction(input real x, input real low, input real high);
    real fraction;
    fraction = (x - low) / (high - low);
    return fraction < 0.0 ? 0.0 : (fraction > 1.0 ? 1.0 : fraction);
  endfunction

  // Amplitude is carried past the characterised ends on the end segment,
  // not clamped, so that the capacitance keeps its slope there and the tail
  // current still moves the frequency.
  function automatic real line_fraction(input real x, input real low, input real high);
    return (x - low) / (high - low);
  endfunction

  function automatic real blend(input real low, input real high, input real fraction);
    return low + fraction * (high - low);
  endfunction

  function automatic int coil_index(input real freq);
    int i = 0;
    while (i < CoilPoints - 2 && freq > coil_freq[i+1]) i++;
    return i;
  endfunction

  function automatic int primary_index(input real amp);
    int i = 0;
    while (i < PrimaryAmps - 2 && amp > primary_amp[i+1]) i++;
    return i;
  endfunction

  function automatic int noise_index(input real freq);
    int i = 0;
    while (i < NoisePoints - 2 && freq > noise_freq[i+1]) i++;
    return i;
  endfunction

  function automatic int tune_index(input real tune);
    int i = 0;
    while (i < Tunes - 2 && tune > bank_vtune[i+1]) i++;
    return i;
  endfunction

  function automatic int bank_amp_index(input real amp);
    int i = 0;
    while (i < BankAmps - 2 && amp > bank_amp[i+1]) i++;
    return i;
  endfunction

  // coil values at a frequency
  task automatic coil_at(input real freq, output real l1, output real l2, output real k, output real r1,
                         output real r2);
    int i;
    real fraction;
    i = coil_index(freq);
    fraction = clamp_fraction(freq, coil_freq[i], coil_freq[i+1]);
    l1 = blend(coil_l1[i], coil_l1[i+1], fraction);
    l2 = blend(coil_l2[i], coil_l2[i+1], fraction);
    k = blend(coil_k[i], coil_k[i+1], fraction);
    r1 = blend(coil_r1[i], coil_r1[i+1], fraction);
    r2 = blend(coil_r2[i], coil_r2[i+1], fraction);
  endtask

  // primary capacitance and load conductance at a primary amplitude
  task automatic primary_at(input int state, input real amp, output real c_core, output real g_load);
    int i;
    real fraction;
    i = primary_index(amp);
    fraction = line_fraction(amp, primary_amp[i], primary_amp[i+1]);
    c_core = blend(core_c[state*PrimaryAmps+i], core_c[state*PrimaryAmps+i+1], fraction)
           + blend(load_c[i], load_c[i+1], fraction);
    g_load = blend(load_g[i], load_g[i+1], fraction);
  endtask

  // bank value at one tuning grid point, linear in secondary amplitude
  function automatic real bank_grid(input bit conductance, input int code, input int tune_point, input real amp);
    int t, a, base;
    real fraction;
    t = tune_point < 0 ? 0 : (tune_point > Tunes - 1 ? Tunes - 1 : tune_point);
    a = bank_amp_index(amp);
    fraction = line_fraction(amp, bank_amp[a], bank_amp[a+1]);
    base = (code * Tunes + t) * BankAmps + a;
    return conductance ? blend(bank_g[base], bank_g[base+1], fraction) : blend(bank_c[base], bank_c[base+1], fraction);
  endfunction

  // slope of the bank curve at a tuning grid point, one-sided at the ends
  function automatic real bank_slope(input bit conductance, input int code, input int tune_point, input real amp);
    int low, high;
    low = tune_point > 0 ? tune_point - 1 : 0;
    high = tune_point < Tunes - 1 ? tune_point + 1 : Tunes - 1;
    return (bank_grid(conductance, code, high, amp) - bank_grid(conductance, code, low, amp))
         / (bank_vtune[high] - bank_vtune[low]);
  endfunction

  // bank value at a code, tuning voltage and secondary amplitude
  // A cubic Hermite curve through the tuning points keeps Kvco continuous,
  // where straight segments would make it a staircase.
  function automatic real bank_curve(input bit conductance, input int code, input real tune, input real amp);
    int t;
    real u, step;
    t = tune_index(tune);
    u = clamp_fraction(tune, bank_vtune[t], bank_vtune[t+1]);
    step = bank_vtune[t+1] - bank_vtune[t];
    return (2.0 * u ** 3 - 3.0 * u ** 2 + 1.0) * bank_grid(conductance, code, t, amp)
         + (u ** 3 - 2.0 * u ** 2 + u) * step * bank_slope(conductance, code, t, amp)
         + (-2.0 * u ** 3 + 3.0 * u ** 2) * bank_grid(conductance, code, t + 1, amp)
         + (u ** 3 - u ** 2) * step * bank_slope(conductance, code, t + 1, amp);
  endfunction

  task automatic bank_at(input int code, input real tune, input real amp, output real c2, output real g2);
    c2 = bank_curve(1'b0, code, tune, amp);
    g2 = bank_curve(1'b1, code, tune, amp);
  endtask

  // core noise current density at a frequency
  function automatic real noise_at(input int state, input real freq);
    int i;
    i = noise_index(freq);
    return blend(core_noise[state*NoisePoints+i], core_noise[state*NoisePoints+i+1],
                 clamp_fraction(freq, noise_freq[i], noise_freq[i+1]));
  endfunction

  // lower mode of the coupled tank: (1 - k^2) w^4 - (w1^2 + w2^2) w^2 + w1^2 w2^2 = 0
  function automatic real lower_mode_hz(input real l1, input real l2, input real k, input real c1, input real c2);
    real w1_sq, w2_sq, sum, w_sq;
    w1_sq = 1.0 / (l1 * c1);
    w2_sq = 1.0 / (l2 * c2);
    sum = w1_sq + w2_sq;
    w_sq = (sum - $sqrt(sum * sum - 4.0 * (1.0 - k * k) * w1_sq * w2_sq)) / (2.0 * (1.0 - k * k));
    return $sqrt(w_sq) / (2.0 * Pi);
  endfunction

  // secondary over primary voltage in the lower mode
  function automatic real mode_ratio(input real w, input real l1, input real l2, input real k, input real c1,
                                     input real c2);
    return (1.0 - w * w * l1 * c1) / (w * w * k * $sqrt(l1 * l2) * c2);
  endfunction

  // operating point of one band, tuning voltage, supply and temperature
  // scale multiplies the tail current, for the frequency's sensitivity to it.
  task automatic operating_point(input int code, input real tune, input real supply, input real celsius,
                                 input real scale, output real freq, output real amp, output real itail,
                                 output real noise_dbc);
    int state;
    real l1, l2, k, r1, r2, c1, c2, g2, g_load, w, ratio, amp2, rp, g_coil, quality, factor, power, kt, si;
    state = ((code >> 1) & 1) + 2 * ((code >> 2) & 1);
    apply_conditions(supply, celsius);
    itail = scale * core_itail[state];
    amp = primary_amp[PrimaryAmps/2];
    freq = coil_freq[CoilPoints/2];
    bank_at(code, tune, amp, c2, g2);
    rp = 0.0;
    ratio = 1.0;

    for (int pass = 0; pass < Passes; pass++) begin
      // coil at the present frequency
      coil_at(freq, l1, l2, k, r1, r2);

      // primary capacitance at the primary amplitude
      primary_at(state, amp, c1, g_load);

      // The varactor sees the secondary swing, which the mode shape sets.
      w = 2.0 * Pi * freq;
      ratio = mode_ratio(w, l1, l2, k, c1, c2);
      amp2 = ratio * amp;
      bank_at(code, tune, amp2, c2, g2);

      freq = lower_mode_hz(l1, l2, k, c1, c2);
      w = 2.0 * Pi * freq;
      ratio = mode_ratio(w, l1, l2, k, c1, c2);

      // tank resistance at the primary: loads, bank and coil loss
      // The bank loses its power in series resistances (varactor well, switch
      // channels), so its conductance is moved from the characterisation
      // frequency with the square of frequency.
      g_coil = w * w * (r1 * c1 * c1 + r2 * c2 * c2 * ratio * ratio);
      rp = 1.0 / (g_load + ratio * ratio * g2 * (freq / bank_freq) ** 2 + g_coil);

      // Amplitude of the switching pair, (2/pi) Itail Rp, limited by the supply.
      // Half steps keep the amplitude and varactor loop from ringing.
      amp = 0.5 * amp + 0.5 * ((2.0 / Pi * itail * rp < supply) ? 2.0 / Pi * itail * rp : supply);
    end

    // Leeson form with the loaded Q of both resonators
    quality = w * rp * (c1 + ratio * ratio * c2);
    kt = Boltzmann * (celsius + 273.15);
    si = noise_at(state, freq);
    factor = 1.0 + si * rp / (4.0 * kt);
    power = amp * amp / (2.0 * rp);
    noise_dbc = 10.0 * $log10(2.0 * factor * kt / power * (1.0 + (freq / (2.0 * quality * OffsetHz)) ** 2));
  endtask

  // bias-line noise as narrowband FM: (hz_per_amp gm v_n / offset)^2 / 2
  function automatic real bias_line_dbc(input int code, input real hz_per_amp);
    int state;
    real deviation;
    state = ((code >> 1) & 1) + 2 * ((code >> 2) & 1);
    deviation = hz_per_amp * core_gm[state] * bias_vn[state];
    return deviation == 0.0 ? -400.0 : 10.0 * $log10(0.5 * (deviation / OffsetHz) ** 2);
  endfunction

  // image rejection of the quadrature pair from its phase and gain errors
  function automatic real image_rejection(input real phase_deg, input real gain_db);
    real gain, cosine;
    gain = 10.0 ** (gain_db / 20.0);
    cosine = $cos(phase_deg * Pi / 180.0);
    return 10.0 * $log10((1.0 + 2.0 * gain * cosine + gain * gain) / (1.0 - 2.0 * gain * cosine + gain * gain));
  endfunction

  // follow the inputs
  // A second operating point with the tail current 1% higher gives the
  // frequency's sensitivity to it, which turns the tail-gate noise into FM.
  always @(loaded, vdd, temp, vtune, en, band) begin
    real freq, amp, itail, leeson_dbc, freq_step, amp_step, itail_step, unused, hz_per_amp;
    if (loaded) begin
      operating_point(int'(band), vtune, vdd, temp, 1.0, freq, amp, itail, leeson_dbc);
      operating_point(int'(band), vtune, vdd, temp, 1.0 + CurrentStep, freq_step, amp_step, itail_step, unused);
      hz_per_amp = (freq_step - freq) / (itail_step - itail);
      f_vco = en ? freq : 0.0;
      amplitude = en ? amp : 0.0;
      pn_1mhz = 10.0 * $log10(10.0 ** (leeson_dbc / 10.0) + 10.0 ** (bias_line_dbc(int'(band), hz_per_amp) / 10.0));
      pn_leeson = leeson_dbc;
      pn_bias = bias_line_dbc(int'(band), hz_per_amp);
      image_rejection_db = image_rejection(iq_phase_error, iq_gain_error);
    end else begin
      f_vco = 0.0;
      amplitude = 0.0;
      pn_1mhz = 0.0;
      pn_leeson = 0.0;
      pn_bias = 0.0;
      image_rejection_db = 0.0;
    end
  end

  // quadrature clocks at f/2
  // I and Q each toggle once a VCO period, and Q follows I by a quarter of
  // the f/2 period plus the characterised phase error, so Q lags I.
  initial begin
    clk_i = 1'b0;
    clk_q = 1'b0;
  end

  always begin
    real next_i, next_q;
    wait (f_vco > 0.0 && iq_en === 1'b1);
    next_i = $realtime + 1.0e9 / f_vco;
    next_q = next_i + 0.5e9 * (1.0 + iq_phase_error / 90.0) / f_vco;
    while (f_vco > 0.0 && iq_en === 1'b1) begin
      if (next_i <= next_q) begin
        #(next_i - $realtime);
        if (f_vco > 0.0 && iq_en === 1'b1) begin
          clk_i = ~clk_i;
          next_i = next_i + 1.0e9 / f_vco;
        end
      end else begin
        #(next_q - $realtime);
        if (f_vco > 0.0 && iq_en === 1'b1) begin
          clk_q = ~clk_q;
          next_q = next_q + 1.0e9 / f_vco;
        end
      end
    end

    // rest low while the generator is off
    clk_i = 1'b0;
    clk_q = 1'b0;
  end

  // prescaled clock
  // Each half period is scheduled from an exact real edge time, so that the
  // 1 ps time precision does not accumulate into the frequency.
  initial clk_div = 1'b0;

  always begin
    real next_edge;
    wait (f_vco > 0.0);
    next_edge = $realtime + 0.5e9 * Divide / f_vco;
    while (f_vco > 0.0) begin
      #(next_edge - $realtime);
      if (f_vco > 0.0) begin
        clk_div = ~clk_div;
        next_edge = next_edge + 0.5e9 * Divide / f_vco;
      end
    end
  end

endmodule
