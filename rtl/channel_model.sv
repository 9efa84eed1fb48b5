// ----------------------------------------------------------------------
// channel_model.sv    real-number model of one readout channel
// ----------------------------------------------------------------------
//
// Voltages are taken above the amplifier's baseline (vref plus its rest
// offset). Every parameter comes from block simulations at one corner
// and is read from the file named by +model_parameters=FILE.
//
// Amplifier, charge Q arriving as a current Q/tq for tq:
//   Cf du/dt = i(t) - Ir(v)
//   tr dv/dt = u - v
//   Ir(v)    = Isat (1 - exp(-|v|/Vs)) sign(v),   Vs = Isat Rrest
// so the reset is a resistor Rrest at rest and a current Isat when
// saturated, the law of the reset device in weak inversion.
//
// Threshold above the baseline at code c, for a part whose DAC step is
// k times the nominal one and whose threshold is offset by Voff, with h
// the DAC's half input (1 while the sequencer searches):
//   Vt(c)    = Vdac + k Vstep (c - 64 - h/2) + Voff - Vcsa
//
// Discriminator, for pulses of the amplifier's shape:
//   fires    when v + n reaches Vt + Vod(Vt), Vod from the block's table
//            (Vod falls to zero at Vt = 0 below the table)
//   releases when v + n falls below the lower of Vt and Vt + Vod
//            (the table's Vod is negative where the comparator trips
//            below Vt); a level that has been set off always rises,
//            since the table's firing level is the pulse that gives one
//   n        ~ N(0, ENC q G), one draw per arriving charge, G = peak/Q
// level follows with its rise and fall delays; hit rises t_hit after
// level, lasts t_width, and re-arms when level and hit have been low for
// t_rearm.

`timescale 1ns / 1ps

module channel_model #(
  parameter int SEED = 1
) (
  input  logic       particle,     // rising edge: particle_fc arrives
  input  real        particle_fc,
  input  logic       strobe,       // each edge moves inject_fc, in and back
  input  real        inject_fc,
  input  logic [6:0] code,
  input  logic       half,         // DAC half a step lower
  input  real        offset_mv,    // part's threshold offset
  input  real        step_scale,   // part's DAC step over the nominal one
  input  logic       noise_on,
  output logic       level,
  output logic       hit
);

  localparam real ELECTRON_C  = 1.602177e-19;
  localparam int  TABLE_SIZE  = 16;
  localparam int  PULSES      = 8;

  // ----------------------------------------------------------------------
  // Parameters from the block runs
  // ----------------------------------------------------------------------

  real cf_f;            // feedback capacitance
  real rest_ohm;        // reset resistance at rest
  real saturation_a;    // reset current when saturated
  real rise_ns;         // output time constant
  real detector_ns;     // detector current pulse
  real injection_ns;    // injection edge
  real csa_offset_v;    // baseline above vref
  real dac_offset_v;    // DAC output at code 64 above vref
  real dac_step_v;      // DAC step
  real enc_e;           // noise at the decision, electrons rms
  real level_ns;        // level delay after the crossing
  real release_ns;      // level delay after the release
  real hit_ns;          // hit delay after level
  real width_ns;        // hit width
  real rearm_ns;        // one-shot re-arm time
  int  table_points;
  real table_vt_v [TABLE_SIZE];
  real table_od_v [TABLE_SIZE];

  int  loaded;

  // "name value" lines, and "overdrive_mv threshold overdrive" lines for
  // the table; a line that starts with "# " is a comment
  task automatic load_parameters;
    reg [8*256-1:0]  path;
    reg [8*64-1:0]   key;
    reg [8*256-1:0]  line;
    int    file, count, found;
    real   first, second;
    if (!$value$plusargs("model_parameters=%s", path)) path = "channel_model.par";
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "channel_model: cannot open %0s", path);
    found        = 0;
    table_points = 0;
    while ($fgets(line, file) > 0) begin
      key   = "";
      count = $sscanf(line, "%s %f %f", key, first, second);
      if (count <= 0 || key == "#" || key == "") continue;
      if (key == "overdrive_mv") begin
        if (count != 3) $fatal(1, "channel_model: a table line of %0s lacks a value", path);
        if (table_points == TABLE_SIZE) $fatal(1, "channel_model: more than %0d table lines in %0s", TABLE_SIZE, path);
        if (table_points > 0 && first * 1e-3 <= table_vt_v[table_points-1])
          $fatal(1, "channel_model: table thresholds in %0s do not rise", path);
        table_vt_v[table_points] = first * 1e-3;
        table_od_v[table_points] = second * 1e-3;
        table_points++;
        continue;
      end
      if (count != 2) $fatal(1, "channel_model: cannot read the line of %0s in %0s", key, path);
      found++;
      case (key)
        "cf_pf":          cf_f         = first * 1e-12;
        "rest_kohm":      rest_ohm     = first * 1e3;
        "saturation_na":  saturation_a = first * 1e-9;
        "rise_ns":        rise_ns      = first;
        "detector_ns":    detector_ns  = first;
        "injection_ns":   injection_ns = first;
        "csa_offset_mv":  csa_offset_v = first * 1e-3;
        "dac_offset_mv":  dac_offset_v = first * 1e-3;
        "dac_step_mv":    dac_step_v   = first * 1e-3;
        "enc_e":          enc_e        = first;
        "level_ns":       level_ns     = first;
        "release_ns":     release_ns   = first;
        "hit_ns":         hit_ns       = first;
        "width_ns":       width_ns     = first;
        "rearm_ns":       rearm_ns     = first;
        default: $fatal(1, "channel_model: unknown parameter %0s in %0s", key, path);
      endcase
    end
    $fclose(file);
    if (found != 15) $fatal(1, "channel_model: %0s gives %0d lines for the 15 parameters", path, found);
    if (table_points < 2) $fatal(1, "channel_model: %0s has fewer than two table lines", path);
    if (cf_f <= 0 || rest_ohm <= 0 || saturation_a <= 0 || rise_ns <= 0)
      $fatal(1, "channel_model: %0s has a parameter of the amplifier at or below zero", path);
  endtask

  // ----------------------------------------------------------------------
  // Equations
  // ----------------------------------------------------------------------

  function real reset_current(input real volts);
    real saturation_v, magnitude;
    saturation_v = saturation_a * rest_ohm;
    magnitude    = saturation_a * (1.0 - $exp(-(volts < 0 ? -volts : volts) / saturation_v));
    return volts < 0 ? -magnitude : magnitude;
  endfunction

  function automatic real threshold_v(input logic [6:0] value, input logic shift);
    return dac_offset_v + step_scale * dac_step_v * (real'(value) - 64.0 - (shift ? 0.5 : 0.0))
           + offset_mv * 1e-3 - csa_offset_v;
  endfunction

  // table line by line, held flat above its last line; below its first
  // line the overdrive falls in proportion to the threshold, to none at
  // the baseline, where the comparator decides on a level at rest
  function automatic real overdrive_v(input real threshold);
    int i;
    if (threshold <= 0.0) return 0.0;
    if (threshold <= table_vt_v[0]) return table_od_v[0] * threshold / table_vt_v[0];
    for (i = 1; i < table_points; i++)
      if (threshold <= table_vt_v[i])
        return table_od_v[i-1] + (table_od_v[i] - table_od_v[i-1])
               * (threshold - table_vt_v[i-1]) / (table_vt_v[i] - table_vt_v[i-1]);
    return table_od_v[table_points-1];
  endfunction

  // peak over charge for a small pulse, for the noise in volts
  function automatic real small_gain_v_per_c;
    real charge, state_u, state_v, peak, rate, t;
    charge  = 1e-15;
    rate    = charge / (detector_ns * 1e-9);
    state_u = 0.0;
    state_v = 0.0;
    peak    = 0.0;
    for (t = 0.0; t < 2000.0; t += 0.5) begin
      state_v = state_u + (state_v - state_u) * $exp(-0.5 / rise_ns);
      state_u = state_u + 0.5e-9 * ((t < detector_ns ? rate : 0.0) - reset_current(state_v)) / cf_f;
      if (state_v > peak) peak = state_v;
    end
    return peak / charge;
  endfunction

  // ----------------------------------------------------------------------
  // State
  // ----------------------------------------------------------------------

  real u_v, v_v, noise_v, noise_sigma_v;
  real pulse_start [PULSES];
  real pulse_end   [PULSES];
  real pulse_rate  [PULSES];
  real last_charge_ns;
  real flowing_until;
  int  seed;

  logic decision, armed;
  real  level_due, hit_due, hit_end, low_since;
  event wake;

  localparam real NEVER = 1.0e30;

  initial begin
    load_parameters();
    seed           = SEED;
    u_v            = 0.0;
    v_v            = 0.0;
    noise_v        = 0.0;
    last_charge_ns = -NEVER;
    flowing_until  = 0.0;
    for (int i = 0; i < PULSES; i++) begin
      pulse_start[i] = 0.0;
      pulse_end[i]   = 0.0;
      pulse_rate[i]  = 0.0;
    end
    noise_sigma_v = enc_e * ELECTRON_C * small_gain_v_per_c();
    level     = 1'b0;
    hit       = 1'b0;
    decision  = 1'b0;
    armed     = 1'b1;
    level_due = NEVER;
    hit_due   = NEVER;
    hit_end   = NEVER;
    low_since = 0.0;
    loaded    = 1;
    -> wake;
  end

  // charge arriving as a current pulse, with one noise draw
  task automatic arrive(input real charge_c, input real duration_ns);
    int slot;
    slot = -1;
    for (int i = 0; i < PULSES; i++)
      if (slot < 0 && pulse_end[i] <= $realtime) slot = i;
    if (slot < 0) $fatal(1, "channel_model: more than %0d charges at once", PULSES);
    pulse_start[slot] = $realtime;
    pulse_end[slot]   = $realtime + duration_ns;
    pulse_rate[slot]  = charge_c / (duration_ns * 1e-9);
    last_charge_ns    = $realtime;
    if (pulse_end[slot] > flowing_until) flowing_until = pulse_end[slot];
    noise_v = noise_on ? noise_sigma_v * $dist_normal(seed, 0, 1000000) / 1.0e6 : 0.0;
    -> wake;
  endtask

  always @(posedge particle) if (loaded) arrive(particle_fc * 1e-15, detector_ns);
  always @(posedge strobe)   if (loaded) arrive(inject_fc * 1e-15, injection_ns);
  always @(negedge strobe)   if (loaded) arrive(-inject_fc * 1e-15, injection_ns);
  always @(code or half or offset_mv or step_scale) -> wake;

  // charge delivered between two instants
  function real delivered_c(input real from_ns, input real to_ns);
    real total, low, high;
    total = 0.0;
    for (int i = 0; i < PULSES; i++) begin
      low  = from_ns > pulse_start[i] ? from_ns : pulse_start[i];
      high = to_ns < pulse_end[i] ? to_ns : pulse_end[i];
      if (high > low) total += pulse_rate[i] * (high - low) * 1e-9;
    end
    return total;
  endfunction


  // ----------------------------------------------------------------------
  // Time steps
  // ----------------------------------------------------------------------

  // Steps of 0.5 ns while the charge flows and the output rises to its
  // peak, then a tenth of the time since the charge, up to 50 ns, with
  // the reset's exact law; the loop sleeps once the pulse has died away
  // and nothing is due.
  real  now, step_ns, next_due, threshold, firing, age, reset_a;
  logic quiet;
  logic [6:0] code_seen;
  logic       half_seen;
  real        offset_seen, scale_seen;

  always begin
    @(wake);
    code_seen = ~code;
    half_seen = half;
    offset_seen = offset_mv;
    scale_seen  = step_scale;
    quiet     = 1'b0;
    while (!quiet) begin
      now = $realtime;

      // comparator
      if (code != code_seen || half !== half_seen || offset_mv != offset_seen || step_scale != scale_seen) begin
        code_seen   = code;
        half_seen   = half;
        offset_seen = offset_mv;
        scale_seen  = step_scale;
        threshold = threshold_v(code, half === 1'b1);
        firing    = threshold + overdrive_v(threshold);
      end
      if (!decision && v_v + noise_v >= firing) begin
        decision  = 1'b1;
        // a rise after the comparator's delay, or no fall if one was due
        level_due = level ? NEVER : now + level_ns;
      end else if (decision && v_v + noise_v < (firing < threshold ? firing : threshold)) begin
        decision  = 1'b0;
        // a rise still due stands, and its fall follows it
        if (level) level_due = now + release_ns;
      end

      // level, then the one-shot
      if (now >= level_due) begin
        level_due = NEVER;
        if (!level) begin
          level = 1'b1;
          if (armed) begin
            armed   = 1'b0;
            hit_due = now + hit_ns;
          end
          if (!decision) level_due = now + release_ns;
        end else if (!decision) begin
          level     = 1'b0;
          low_since = now;
        end
      end
      if (now >= hit_due) begin
        hit_due = NEVER;
        hit     = 1'b1;
        hit_end = now + width_ns;
      end
      if (now >= hit_end) begin
        hit_end = NEVER;
        hit     = 1'b0;
        if (low_since < now) low_since = now;
      end
      if (!armed && !level && !hit && hit_due == NEVER && now >= low_since + rearm_ns)
        armed = 1'b1;

      // next instant
      age = now - last_charge_ns;
      if (now < flowing_until || age < detector_ns + 8.0 * rise_ns) step_ns = 0.5;
      else if (age < 500.0)                                         step_ns = 0.1 * age;
      else                                                          step_ns = 50.0;
      next_due = level_due;
      if (hit_due < next_due) next_due = hit_due;
      if (hit_end < next_due) next_due = hit_end;
      if (!armed && !level && !hit && low_since + rearm_ns > now && low_since + rearm_ns < next_due)
        next_due = low_since + rearm_ns;
      quiet = now >= flowing_until && u_v < 1e-6 && u_v > -1e-6 && v_v < 1e-6 && v_v > -1e-6
              && level_due == NEVER && hit_due == NEVER && hit_end == NEVER
              && (armed || level);
      if (quiet) begin
        u_v     = 0.0;
        v_v     = 0.0;
        noise_v = 0.0;
      end else begin
        if (next_due - now < step_ns) step_ns = next_due - now;
        if (step_ns < 0.001) step_ns = 0.001;
        #(step_ns);
        v_v     = u_v + (v_v - u_v) * $exp(-step_ns / rise_ns);
        reset_a = reset_current(v_v);
        u_v     = u_v - reset_a * step_ns * 1e-9 / cf_f;
        if (now < flowing_until) u_v = u_v + delivered_c(now, now + step_ns) / cf_f;
      end
    end
  end

endmodule
