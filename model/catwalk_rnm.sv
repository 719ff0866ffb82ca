`timescale 1ns / 1fs

// Real-number model of the catwalk-spine loop. Between events every pump current is constant, so
// vp relaxes exponentially through R_P and C_P, vint ramps on C_I, and the ring phase is integrated
// in closed form with the ring curve linearised at the last event. A single scheduler process
// sleeps until the next internal event (divider count, divider edge, PFD reset, guard or slip
// check) or until an input change forces it to predict again.
module catwalk_rnm_loop (
  input  logic       clk_ref,
  input  logic       pfd_en,
  input  logic       guard_en,
  input  logic       guard_clr,
  input  logic       preset,
  input  logic       hold,
  input  logic [3:0] band,
  input  logic [4:0] ip_code,
  input  logic [4:0] ii_code,
  input  logic [4:0] n_div,
  output logic       clk_div,
  output logic       guard,
  output logic       slip
);

  localparam int BANDS = 16;
  localparam int RING_POINTS = 64;
  localparam int CURVE_POINTS = 64;
  localparam real NEVER = 1.0e30;

  // Where vtoi_prop's curve bends, the model linearises it at every event. Events at most
  // CURVE_STEP_S apart keep that error small while vp is away from vref or pumped.
  localparam real CURVE_STEP_S = 0.25e-9;
  localparam real CURVE_QUIET_V = 0.02;

  // The divider reads n at the end of its terminal state. A change up to about half a ring cycle
  // after an output edge still sets the cycle that began at that edge, so the model takes n_div
  // RELOAD_CYCLES after each of its edges.
  localparam real RELOAD_CYCLES = 0.5;

  // measured block figures, from +params=FILE
  real vdd_v, vref_v, vmid_v;
  real band_dac_a [BANDS];
  real vtoi_int_quiescent_a [BANDS];
  real vtoi_int_gm_a_per_v [BANDS];
  real vtoi_prop_quiescent_a, vtoi_prop_gm_a_per_v;
  real vtoi_prop_pole_hz, vtoi_int_zero_hz, vtoi_int_resonance_hz, vtoi_int_q;
  int  curve_points;
  real vtoi_prop_curve_v [CURVE_POINTS];
  real vtoi_prop_curve_a [CURVE_POINTS];
  bit  curve_straight;
  real cp_prop_up_a_per_lsb, cp_prop_dn_a_per_lsb;
  real cp_int_up_a_per_lsb, cp_int_dn_a_per_lsb;
  real r_p_ohm, c_p_f, c_i_f, hold_leakage_a;
  real pfd_reset_delay_s, divider_delay_s;
  real guard_s, guard_armed_s, slip_s;
  int  ring_points;
  real ring_isum_a [RING_POINTS];
  real ring_frequency_hz [RING_POINTS];

  // state seen by the benches
  real vint;
  real vp;
  real frequency_hz;
  real ring_scale = 1.0;
  real isum_a;
  real phase_error_s;
  real phase_error_time_s;
  int  phase_errors = 0;

  // loop state; integral_lowpass is vtoi_int's resonant state z and integral_slope its dz/dt
  real vp_offset;
  real proportional_excess, integral_lowpass, integral_slope;
  real ring_cycles;
  int  count_n;
  real last_s;
  real scale_in_use;
  logic [3:0] band_now;
  logic [4:0] ip_now, ii_now;
  logic hold_now, preset_now;
  logic up, dn;
  bit loaded = 0;
  event replan;

  // pending internal events, in seconds
  real count_at, reload_at, divider_rise_at, divider_fall_at, reset_at;
  real up_slip_at, up_armed_at, up_guard_at;
  real dn_slip_at, dn_armed_at, dn_guard_at;
  real slip_fall_at;

  // phase error pairing
  real reference_at, divider_at, reference_period_s;
  bit  reference_waiting, divider_waiting;
  int  phase_log, trace_log;

  initial begin
    clk_div = 0;
    guard = 0;
    slip = 0;
    up = 0;
    dn = 0;
  end

  // Copy $realtime before scaling it: inside a product, Verilator 5.046 rounds it to whole units
  function automatic real now_s();
    real nanoseconds;
    nanoseconds = $realtime;
    return nanoseconds * 1.0e-9;
  endfunction

  // parameter file

  function automatic real read_value(input int fd, input string name);
    reg [8*48-1:0] key;
    string found;
    int count;
    real value;
    count = $fscanf(fd, "%s %e\n", key, value);
    found = $sformatf("%0s", key);
    if (count != 2 || found != name)
      $fatal(1, "catwalk_rnm: parameter file: expected %s, read '%s' (%0d fields)", name, found, count);
    return value;
  endfunction

  task automatic load_parameters();
    string path;
    int fd;
    real points;
    if (!$value$plusargs("params=%s", path))
      $fatal(1, "catwalk_rnm: no +params=FILE given");
    fd = $fopen(path, "r");
    if (fd == 0)
      $fatal(1, "catwalk_rnm: cannot open parameter file %s", path);
    vdd_v = read_value(fd, "vdd_v");
    vref_v = read_value(fd, "vref_v");
    vmid_v = read_value(fd, "vmid_v");
    for (int b = 0; b < BANDS; b++) band_dac_a[b] = read_value(fd, $sformatf("band_dac_a[%0d]", b));
    for (int b = 0; b < BANDS; b++) vtoi_int_quiescent_a[b] = read_value(fd, $sformatf("vtoi_int_quiescent_a[%0d]", b));
    for (int b = 0; b < BANDS; b++) vtoi_int_gm_a_per_v[b] = read_value(fd, $sformatf("vtoi_int_gm_a_per_v[%0d]", b));
    vtoi_prop_quiescent_a = read_value(fd, "vtoi_prop_quiescent_a");
    vtoi_prop_gm_a_per_v = read_value(fd, "vtoi_prop_gm_a_per_v");
    vtoi_prop_pole_hz = read_value(fd, "vtoi_prop_pole_hz");
    vtoi_int_zero_hz = read_value(fd, "vtoi_int_zero_hz");
    vtoi_int_resonance_hz = read_value(fd, "vtoi_int_resonance_hz");
    vtoi_int_q = read_value(fd, "vtoi_int_q");
    points = read_value(fd, "vtoi_prop_curve_points");
    curve_points = int'(points);
    if (curve_points < 2 || curve_points > CURVE_POINTS)
      $fatal(1, "catwalk_rnm: %0d points on vtoi_prop's curve, 2 to %0d allowed", curve_points, CURVE_POINTS);
    for (int m = 0; m < curve_points; m++) vtoi_prop_curve_v[m] = read_value(fd, $sformatf("vtoi_prop_curve_v[%0d]", m));
    for (int m = 0; m < curve_points; m++) vtoi_prop_curve_a[m] = read_value(fd, $sformatf("vtoi_prop_curve_a[%0d]", m));
    cp_prop_up_a_per_lsb = read_value(fd, "cp_prop_up_a_per_lsb");
    cp_prop_dn_a_per_lsb = read_value(fd, "cp_prop_dn_a_per_lsb");
    cp_int_up_a_per_lsb = read_value(fd, "cp_int_up_a_per_lsb");
    cp_int_dn_a_per_lsb = read_value(fd, "cp_int_dn_a_per_lsb");
    r_p_ohm = read_value(fd, "r_p_ohm");
    c_p_f = read_value(fd, "c_p_f");
    c_i_f = read_value(fd, "c_i_f");
    hold_leakage_a = read_value(fd, "hold_leakage_a");
    pfd_reset_delay_s = read_value(fd, "pfd_reset_delay_s");
    divider_delay_s = read_value(fd, "divider_delay_s");
    guard_s = read_value(fd, "guard_s");
    guard_armed_s = read_value(fd, "guard_armed_s");
    slip_s = read_value(fd, "slip_s");
    points = read_value(fd, "ring_points");
    ring_points = int'(points);
    if (ring_points < 2 || ring_points > RING_POINTS)
      $fatal(1, "catwalk_rnm: %0d ring points, 2 to %0d allowed", ring_points, RING_POINTS);
    for (int m = 0; m < ring_points; m++) ring_isum_a[m] = read_value(fd, $sformatf("ring_isum_a[%0d]", m));
    for (int m = 0; m < ring_points; m++) ring_frequency_hz[m] = read_value(fd, $sformatf("ring_frequency_hz[%0d]", m));
    $fclose(fd);
    curve_straight = 1;
    for (int m = 1; m < curve_points - 1; m++)
      if (magnitude(curve_slope_at(m) - curve_slope_at(0)) > 1.0e-9 * magnitude(curve_slope_at(0))) curve_straight = 0;
  endtask

  // loop equations

  function automatic real magnitude(input real value);
    return value < 0.0 ? -value : value;
  endfunction

  // vtoi_prop's curve, linear between points and along the end segments beyond them
  function automatic real curve_slope_at(input int m);
    return (vtoi_prop_curve_a[m + 1] - vtoi_prop_curve_a[m]) / (vtoi_prop_curve_v[m + 1] - vtoi_prop_curve_v[m]);
  endfunction

  function automatic int curve_segment(input real offset);
    int m;
    m = 0;
    while (m < curve_points - 2 && offset > vtoi_prop_curve_v[m + 1]) m++;
    return m;
  endfunction

  // The curve acts on vtoi_prop's lagged input, excess / g_mp, so the pole comes before the limit.
  function automatic real curve_offset(input real excess);
    return excess / vtoi_prop_gm_a_per_v;
  endfunction

  function automatic real curve_gain(input real excess);
    return curve_slope_at(curve_segment(curve_offset(excess))) / vtoi_prop_gm_a_per_v;
  endfunction

  // both converters push into isum and pull from it
  function automatic real integral_current(input real excess);
    return vtoi_int_quiescent_a[band_now] + excess;
  endfunction

  function automatic real proportional_current(input real excess);
    int m;
    m = curve_segment(curve_offset(excess));
    return vtoi_prop_quiescent_a + vtoi_prop_curve_a[m] + curve_slope_at(m) * (curve_offset(excess) - vtoi_prop_curve_v[m]);
  endfunction

  // vtoi_int as g_mi (1 + s/w_z) / (1 + s/(Q w_n) + s^2/w_n^2): the output is z + (dz/dt)/w_z
  function automatic real integral_output();
    return integral_lowpass + integral_slope / (2.0 * 3.141592653589793 * vtoi_int_zero_hz);
  endfunction

  function automatic real tail_current();
    return band_dac_a[band_now] + integral_current(integral_output()) + proportional_current(proportional_excess);
  endfunction

  // ring curve segment below the current, extended at both ends
  function automatic int segment(input real current);
    int m;
    m = 0;
    while (m < ring_points - 2 && current > ring_isum_a[m + 1]) m++;
    return m;
  endfunction

  function automatic real ring_slope(input real current);
    int m;
    m = segment(current);
    return (ring_frequency_hz[m + 1] - ring_frequency_hz[m]) / (ring_isum_a[m + 1] - ring_isum_a[m]);
  endfunction

  function automatic real ring_frequency(input real current);
    int m;
    real hertz;
    m = segment(current);
    hertz = ring_frequency_hz[m] + ring_slope(current) * (current - ring_isum_a[m]);
    return hertz > 1.0e6 ? hertz : 1.0e6;
  endfunction

  function automatic real proportional_pump();
    real current;
    current = 0.0;
    if (up) current += cp_prop_up_a_per_lsb * ip_now;
    if (dn) current -= cp_prop_dn_a_per_lsb * ip_now;
    return current;
  endfunction

  function automatic real integral_pump();
    real current;
    if (preset_now) return 0.0;
    if (hold_now || guard) return hold_leakage_a;
    current = 0.0;
    if (up) current += cp_int_up_a_per_lsb * ii_now;
    if (dn) current -= cp_int_dn_a_per_lsb * ii_now;
    return current;
  endfunction

  // Between events, with the pump currents constant:
  //   vp - vref   = x_end + (x0 - x_end) exp(-t / tau),   x_end = I_pump R_P, tau = R_P C_P
  //   vint        = vint0 + ramp t,                       ramp = I_int / C_I
  //   vtoi_prop's excess current lags g_m times vp - vref by one pole, then passes its curve
  //   vtoi_int's z follows z''/w_n^2 + z'/(Q w_n) + z = g_m (vint - vmid), its output is z + z'/w_z
  //   f           = f0 + K (I_sum - I_sum0),              K the ring curve's slope at I_sum0
  // The ring curve and vtoi_prop's curve are linearised at each event, so the phase below is exact
  // for a locally linear ring and converter. Events come every few nanoseconds, which keeps the
  // ring's curvature error far below 1 fs. vtoi_prop's curve gets events of its own (CURVE_STEP_S).
  real tau_s, tau_prop_s;
  real x_end, x_span, prop_lag;
  real start_hz, prop_hz_per_a, int_hz_per_a;

  // vtoi_int between events. With vint a ramp the drive is d0 + r t, whose particular solution is
  // z_p = d0 + r (t - 1/(Q w_n)). The rest, e = z - z_p, rings down as
  //   e(t)  = even(t) e0 + odd(t) (sigma e0 + e0')
  //   e'(t) = even(t) e0' - odd(t) (w_n^2 e0 + sigma e0')
  // with sigma = w_n/(2Q), even = exp(-sigma t) cos(w_d t) and odd = exp(-sigma t) sin(w_d t)/w_d.
  real int_natural, int_zero, int_sigma, int_damped, int_beat;
  real int_drive, int_ramp, int_rest, int_rest_slope, int_output_start;

  function automatic real settled(input real tau, input real dt);
    return tau * (1.0 - $exp(-dt / tau));
  endfunction

  // int_beat is w_d^2 = w_n^2 - sigma^2. Overdamped, w_d turns imaginary and the pair splits into
  // two real decays, which are taken apart so that a far pole can't overflow cosh.
  function automatic real even_decay(input real dt);
    real fast, slow;
    if (int_beat > 1.0e-9 * int_natural * int_natural) return $exp(-int_sigma * dt) * $cos(int_damped * dt);
    if (int_beat > -1.0e-9 * int_natural * int_natural) return $exp(-int_sigma * dt);
    fast = int_sigma + int_damped;
    slow = int_natural * int_natural / fast;
    return 0.5 * ($exp(-slow * dt) + $exp(-fast * dt));
  endfunction

  function automatic real odd_decay(input real dt);
    real fast, slow;
    if (int_beat > 1.0e-9 * int_natural * int_natural) return $exp(-int_sigma * dt) * $sin(int_damped * dt) / int_damped;
    if (int_beat > -1.0e-9 * int_natural * int_natural) return dt * $exp(-int_sigma * dt);
    fast = int_sigma + int_damped;
    slow = int_natural * int_natural / fast;
    return ($exp(-slow * dt) - $exp(-fast * dt)) / (2.0 * int_damped);
  endfunction

  function automatic real lowpass_after(input real dt);
    return int_drive + int_ramp * (dt - 1.0 / (vtoi_int_q * int_natural))
         + even_decay(dt) * int_rest + odd_decay(dt) * (int_sigma * int_rest + int_rest_slope);
  endfunction

  function automatic real slope_after(input real dt);
    return int_ramp + even_decay(dt) * int_rest_slope
         - odd_decay(dt) * (int_natural * int_natural * int_rest + int_sigma * int_rest_slope);
  endfunction

  // The area of z comes from integrating its own equation once:
  //   area of z = area of the drive - (z'(t) - z'(0))/w_n^2 - (z(t) - z(0))/(Q w_n)
  function automatic real integral_output_area(input real dt);
    real lowpass_rise, slope_rise, lowpass_area;
    lowpass_rise = lowpass_after(dt) - integral_lowpass;
    slope_rise = slope_after(dt) - integral_slope;
    lowpass_area = int_drive * dt + 0.5 * int_ramp * dt * dt
                 - slope_rise / (int_natural * int_natural) - lowpass_rise / (vtoi_int_q * int_natural);
    return lowpass_area + lowpass_rise / int_zero;
  endfunction

  task automatic linearise();
    real gain, k;
    tau_s = r_p_ohm * c_p_f;
    tau_prop_s = 1.0 / (2.0 * 3.141592653589793 * vtoi_prop_pole_hz);
    if (tau_s - tau_prop_s < 1.0e-6 * tau_s && tau_prop_s - tau_s < 1.0e-6 * tau_s) tau_prop_s = tau_s * (1.0 + 1.0e-6);
    x_end = proportional_pump() * r_p_ohm;
    x_span = vtoi_prop_gm_a_per_v * (vp_offset - x_end) * tau_s / (tau_s - tau_prop_s);
    prop_lag = proportional_excess - vtoi_prop_gm_a_per_v * x_end - x_span;
    int_natural = 2.0 * 3.141592653589793 * vtoi_int_resonance_hz;
    int_zero = 2.0 * 3.141592653589793 * vtoi_int_zero_hz;
    int_sigma = int_natural / (2.0 * vtoi_int_q);
    int_beat = int_natural * int_natural - int_sigma * int_sigma;
    int_damped = $sqrt(int_beat > 0.0 ? int_beat : -int_beat);
    int_drive = vtoi_int_gm_a_per_v[band_now] * (vint - vmid_v);
    int_ramp = preset_now ? 0.0 : vtoi_int_gm_a_per_v[band_now] * integral_pump() / c_i_f;
    int_rest = integral_lowpass - (int_drive - int_ramp / (vtoi_int_q * int_natural));
    int_rest_slope = integral_slope - int_ramp;
    int_output_start = integral_output();
    start_hz = scale_in_use * ring_frequency(isum_a);
    gain = scale_in_use * ring_slope(isum_a);
    prop_hz_per_a = gain * curve_gain(proportional_excess);
    int_hz_per_a = gain;
  endtask

  function automatic real cycles_after(input real dt);
    real prop, integral;
    prop = x_span * (settled(tau_s, dt) - dt) + prop_lag * (settled(tau_prop_s, dt) - dt);
    integral = integral_output_area(dt) - int_output_start * dt;
    return start_hz * dt + prop_hz_per_a * prop + int_hz_per_a * integral;
  endfunction

  function automatic real rate_after(input real dt);
    real prop, integral, rate;
    prop = x_span * ($exp(-dt / tau_s) - 1.0) + prop_lag * ($exp(-dt / tau_prop_s) - 1.0);
    integral = lowpass_after(dt) + slope_after(dt) / int_zero - int_output_start;
    rate = start_hz + prop_hz_per_a * prop + int_hz_per_a * integral;
    return rate > 1.0e6 ? rate : 1.0e6;
  endfunction

  task automatic advance();
    real dt, cycles, vint_end;
    dt = now_s() - last_s;
    if (dt > 0.0) begin
      cycles = cycles_after(dt);
      ring_cycles += cycles > 0.0 ? cycles : 0.0;
      proportional_excess = vtoi_prop_gm_a_per_v * x_end + x_span * $exp(-dt / tau_s)
                          + prop_lag * $exp(-dt / tau_prop_s);
      vp_offset = x_end + (vp_offset - x_end) * $exp(-dt / tau_s);
      if (preset_now) vint_end = vmid_v;
      else vint_end = vint + integral_pump() / c_i_f * dt;
      integral_lowpass = lowpass_after(dt);
      integral_slope = slope_after(dt);
      vint = vint_end < 0.0 ? 0.0 : (vint_end > vdd_v ? vdd_v : vint_end);
      last_s = now_s();
    end

    // controls take effect from here on, so the interval above ran with the old ones
    band_now = band;
    ip_now = ip_code;
    ii_now = ii_code;
    hold_now = hold;
    preset_now = preset;
    scale_in_use = ring_scale;
    if (preset_now) vint = vmid_v;
    vp = vref_v + vp_offset;
    isum_a = tail_current();
    frequency_hz = scale_in_use * ring_frequency(isum_a);
    linearise();
  endtask

  // time until the ring completes count_n cycles, by Newton steps on the closed-form phase
  function automatic real count_time();
    real target, dt;
    target = real'(count_n) - ring_cycles;
    if (target <= 0.0) return now_s();
    dt = target / frequency_hz;
    for (int step = 0; step < 8; step++) begin
      dt -= (cycles_after(dt) - target) / rate_after(dt);
      if (dt < 0.0) dt = 0.0;
    end
    return now_s() + dt;
  endfunction

  // phase-frequency detector

  function automatic bit detector_on();
    return pfd_en && !guard;
  endfunction

  task automatic start_up();
    up = 1;
    up_slip_at = now_s() + slip_s;
    up_armed_at = now_s() + guard_armed_s;
    up_guard_at = now_s() + guard_s;
    if (dn && reset_at >= NEVER) reset_at = now_s() + pfd_reset_delay_s;
  endtask

  task automatic start_down();
    dn = 1;
    dn_slip_at = now_s() + slip_s;
    dn_armed_at = now_s() + guard_armed_s;
    dn_guard_at = now_s() + guard_s;
    if (up && reset_at >= NEVER) reset_at = now_s() + pfd_reset_delay_s;
  endtask

  task automatic clear_detector();
    up = 0;
    dn = 0;
    reset_at = NEVER;
    up_slip_at = NEVER;
    up_armed_at = NEVER;
    up_guard_at = NEVER;
    dn_slip_at = NEVER;
    dn_armed_at = NEVER;
    dn_guard_at = NEVER;
  endtask

  task automatic raise_slip();
    slip = 1;
    slip_fall_at = NEVER;
  endtask

  // slip follows the long pulse and stays up at least 1 ns so that a flop can catch it
  task automatic end_pulses();
    if (slip) slip_fall_at = now_s() + 1.0e-9;
    clear_detector();
  endtask

  task automatic trip();
    guard = 1;
    end_pulses();
  endtask

  // phase error of each reference edge against its nearest divider edge (positive: divider late)

  task automatic record_error(input real at, input real error);
    phase_error_time_s = at;
    phase_error_s = error;
    phase_errors++;
    if (phase_log != 0) $fwrite(phase_log, "%.12e %.9e\n", at, error);
  endtask

  task automatic pair_reference();
    if (reference_at > 0.0) reference_period_s = now_s() - reference_at;
    reference_at = now_s();
    if (divider_waiting && reference_at - divider_at < 0.5 * reference_period_s) begin
      record_error(reference_at, divider_at - reference_at);
      divider_waiting = 0;
      reference_waiting = 0;
    end else begin
      divider_waiting = 0;
      reference_waiting = 1;
    end
    if (trace_log != 0)
      $fwrite(trace_log, "%.6e %.6e %.6e %.6e %0d %0d\n", reference_at, vint, vp, frequency_hz, guard, preset);
  endtask

  task automatic pair_divider();
    divider_at = now_s();
    if (reference_waiting && divider_at - reference_at <= 0.5 * reference_period_s) begin
      record_error(reference_at, divider_at - reference_at);
      reference_waiting = 0;
      divider_waiting = 0;
    end else begin
      divider_waiting = 1;
    end
  endtask

  // internal events

  function automatic real next_due();
    real due;
    due = count_at;
    if (reload_at < due) due = reload_at;
    if (divider_rise_at < due) due = divider_rise_at;
    if (divider_fall_at < due) due = divider_fall_at;
    if (reset_at < due) due = reset_at;
    if (up_slip_at < due) due = up_slip_at;
    if (up_guard_at < due) due = up_guard_at;
    if (dn_slip_at < due) due = dn_slip_at;
    if (dn_guard_at < due) due = dn_guard_at;
    if (guard_en && up_armed_at < due) due = up_armed_at;
    if (guard_en && dn_armed_at < due) due = dn_armed_at;
    if (slip_fall_at < due) due = slip_fall_at;
    if (!curve_straight && (x_end != 0.0 || magnitude(vp_offset) > CURVE_QUIET_V
                            || magnitude(curve_offset(proportional_excess)) > CURVE_QUIET_V)
        && now_s() + CURVE_STEP_S < due)
      due = now_s() + CURVE_STEP_S;
    return due;
  endfunction

  // events closer than 1 fs to now are due, because delays round to the time precision
  function automatic bit due_now(input real at);
    return at <= now_s() + 1.0e-15;
  endfunction

  // The model counts N of 2 or more. At 0 or 1 its count event would fall due again at the same
  // time for ever, so it stops with a message instead.
  task automatic take_n();
    if (n_div < 5'd2) $fatal(1, "catwalk_rnm_loop: n_div = %0d, and the model counts N of 2 or more", n_div);
    count_n = n_div;
  endtask

  task automatic handle_due();
    if (due_now(count_at)) begin
      // Delays round to 1 fs, so the count can fire a hair early. The small negative remainder is
      // kept, so that the rounding never adds up over many periods.
      ring_cycles -= real'(count_n);
      divider_rise_at = now_s() + divider_delay_s;
      divider_fall_at = now_s() + divider_delay_s + 0.5 * real'(count_n) / frequency_hz;
      reload_at = divider_rise_at + RELOAD_CYCLES / frequency_hz;
    end
    if (due_now(reload_at)) begin
      reload_at = NEVER;
      take_n();
    end
    if (due_now(divider_rise_at)) begin
      divider_rise_at = NEVER;
      clk_div = 1;
      pair_divider();
      if (detector_on() && !dn) start_down();
    end
    if (due_now(divider_fall_at)) begin
      divider_fall_at = NEVER;
      clk_div = 0;
    end
    if (due_now(reset_at)) begin
      reset_at = NEVER;
      end_pulses();
    end
    if (due_now(up_slip_at) || due_now(dn_slip_at)) begin
      if (due_now(up_slip_at)) up_slip_at = NEVER;
      if (due_now(dn_slip_at)) dn_slip_at = NEVER;
      raise_slip();
    end
    if ((guard_en && (due_now(up_armed_at) || due_now(dn_armed_at)))
        || due_now(up_guard_at) || due_now(dn_guard_at)) begin
      if (guard_clr) begin
        up_armed_at = NEVER;
        up_guard_at = NEVER;
        dn_armed_at = NEVER;
        dn_guard_at = NEVER;
      end else trip();
    end
    if (due_now(slip_fall_at)) begin
      slip_fall_at = NEVER;
      slip = 0;
    end
  endtask

  initial begin
    real start_vint;
    load_parameters();

    // Start 1 fs late so that the bench's settings at time zero are in, then settle both converters
    #1.0e-6;
    if ($value$plusargs("vint_start=%f", start_vint)) vint = start_vint;
    else vint = vmid_v;
    begin
      string path;
      phase_log = 0;
      trace_log = 0;
      if ($value$plusargs("phase_log=%s", path)) phase_log = $fopen(path, "w");
      if ($value$plusargs("trace_log=%s", path)) trace_log = $fopen(path, "w");
    end
    vp_offset = 0.0;
    proportional_excess = 0.0;
    integral_lowpass = vtoi_int_gm_a_per_v[band] * (vint - vmid_v);
    integral_slope = 0.0;
    ring_cycles = 0.0;
    take_n();
    reload_at = NEVER;
    last_s = now_s();
    reference_at = 0.0;
    divider_at = 0.0;
    reference_period_s = 20.0e-9;
    reference_waiting = 0;
    divider_waiting = 0;
    divider_rise_at = NEVER;
    divider_fall_at = NEVER;
    slip_fall_at = NEVER;
    clear_detector();
    advance();
    loaded = 1;

    forever begin
      real due;
      advance();
      count_at = count_time();
      due = next_due() - now_s();
      if (due < 0.0) due = 0.0;
      if (due > 1.0e-3) due = 1.0e-3;
      fork
        #(due * 1.0e9);
        @(replan);
      join_any
      disable fork;
      advance();
      handle_due();
    end
  end

  // inputs

  always @(posedge clk_ref) if (loaded) begin
    advance();
    pair_reference();
    if (detector_on() && !up) start_up();
    ->replan;
  end

  always @(pfd_en or guard_en or preset or hold or band or ip_code or ii_code or n_div) if (loaded) begin
    advance();
    if (!pfd_en) end_pulses();
    ->replan;
  end

  always @(guard_clr) if (loaded && guard_clr) begin
    advance();
    guard = 0;
    ->replan;
  end

  // ring_scale is sampled at every event, so a change takes effect at once
  always @(ring_scale) if (loaded) begin
    advance();
    ->replan;
  end

endmodule


// The loop model closed with the control logic, as the chip runs from reset. The loop counts the
// divider's N from catwalk_ctrl, and clk_en is the spine's gate enable before its retiming.
module catwalk_rnm (
  input  logic       clk_ref,
  input  logic       rst_n,
  input  logic [4:0] n_div,
  output logic       clk_div,
  output logic       clk_en,
  output logic [4:0] divider_n,
  output logic       lock,
  output logic       ref_lost,
  output logic       cal_fail
);

  logic [3:0] band;
  logic [4:0] ip_code, ii_code;
  logic guard, slip, guard_en, guard_clr, preset, pfd_en, hold;

  // the model has no bias filters, so bias_fast only reaches the benches
  logic bias_fast;

  catwalk_ctrl ctrl (
    .clk_ref, .clk_div, .rst_n, .n_div, .divider_n, .band, .ip_code, .ii_code, .bias_fast, .guard, .slip,
    .guard_en, .guard_clr, .preset, .pfd_en, .hold, .clk_en, .lock, .ref_lost, .cal_fail
  );

  catwalk_rnm_loop loop (
    .clk_ref, .pfd_en, .guard_en, .guard_clr, .preset, .hold, .band, .ip_code, .ii_code, .n_div(divider_n),
    .clk_div, .guard, .slip
  );

endmodule
