`timescale 1ns / 1ps

// Closed-loop cases for catwalk_ctrl around the real-number model
module logic_tb;

  logic clk_ref = 1'b0;
  logic rst_n = 1'b1;
  logic [4:0] n_div;
  logic [4:0] divider_n;
  logic clk_div, clk_en, lock, ref_lost, cal_fail;

  catwalk_rnm dut (
      .clk_ref  (clk_ref),
      .rst_n    (rst_n),
      .n_div    (n_div),
      .clk_div  (clk_div),
      .clk_en   (clk_en),
      .divider_n(divider_n),
      .lock     (lock),
      .ref_lost (ref_lost),
      .cal_fail (cal_fail)
  );

  // Case settings
  string case_name, scenario;
  int n, n_after, band_low, band_high, outage_edges, search_after;
  real ring_scale, scale_after, run_us, lock_by_us, outage_at_us, shift_ns, vint_limit_mv, gap_us;
  real vint_low, vint_high;

  initial begin
    if (!$value$plusargs("case=%s", case_name)) case_name = "unnamed";
    if (!$value$plusargs("scenario=%s", scenario)) scenario = "lock";
    if (!$value$plusargs("n=%d", n)) n = 16;
    if (!$value$plusargs("n_after=%d", n_after)) n_after = n;
    if (!$value$plusargs("search_after=%d", search_after)) search_after = 0;
    if (!$value$plusargs("band_low=%d", band_low)) band_low = 0;
    if (!$value$plusargs("band_high=%d", band_high)) band_high = 15;
    if (!$value$plusargs("ring_scale=%f", ring_scale)) ring_scale = 1.0;
    if (!$value$plusargs("scale_after=%f", scale_after)) scale_after = ring_scale;
    if (!$value$plusargs("run_us=%f", run_us)) run_us = 40.0;
    if (!$value$plusargs("lock_by_us=%f", lock_by_us)) lock_by_us = 20.0;
    if (!$value$plusargs("outage_at_us=%f", outage_at_us)) outage_at_us = 0.0;
    if (!$value$plusargs("outage_edges=%d", outage_edges)) outage_edges = 0;
    if (!$value$plusargs("shift_ns=%f", shift_ns)) shift_ns = 0.0;
    if (!$value$plusargs("vint_limit_mv=%f", vint_limit_mv)) vint_limit_mv = 5.0;
    if (!$value$plusargs("gap_us=%f", gap_us)) gap_us = 3.0;
    if (!$value$plusargs("vint_low=%f", vint_low)) vint_low = 0.0;
    if (!$value$plusargs("vint_high=%f", vint_high)) vint_high = 1.8;
  end

  // Reference with gaps and a one-off shift
  logic ref_gap = 1'b0;
  real ref_delay_ns = 0.0;

  initial begin
    real start_ns;
    if ($value$plusargs("ref_start_ns=%f", start_ns)) #(start_ns);
    forever begin
      #10;
      if (ref_delay_ns != 0.0) begin
        #(ref_delay_ns);
        ref_delay_ns = 0.0;
      end
      clk_ref = !ref_gap;
      #10;
      clk_ref = 1'b0;
    end
  end

  // Record of what the controller did
  int failures = 0;
  real lock_first_us = -1.0;
  int lock_rises = 0;
  int searches_started = 0;

  always @(posedge lock) begin
    lock_rises++;
    if (lock_first_us < 0) lock_first_us = $realtime / 1000.0;
  end

  always @(posedge `CTRL.preset) searches_started++;

  // Bias fast start: high through reset and the bias wait, low for FAST_LEAD_CYCLES before the
  // first window opens and never high again. Sampled mid-cycle, because Verilator's flops take
  // their reset value only at the first clock edge in reset.
  localparam int FAST_LEAD_CYCLES = 4;
  int fast_low_cycles = 0;
  bit first_window = 1'b0;
  bit fast_wrong = 1'b0;

  always @(negedge clk_ref) begin
    string fault = "";
    if (!rst_n || `CTRL.state.name() == "BIAS_WAIT") begin
      if (!`CTRL.bias_fast) fault = "bias_fast low in reset or the bias wait";
    end else if (!first_window && `CTRL.state.name() == "PROBE" && !`CTRL.window_restart
                 && `CTRL.tick == 7'(`CTRL.SETTLE_CYCLES)) begin
      first_window = 1'b1;
      if (`CTRL.bias_fast || fast_low_cycles < FAST_LEAD_CYCLES)
        fault = $sformatf("bias_fast low for %0d reference cycles when the first window opened", fast_low_cycles);
    end else if (first_window && `CTRL.bias_fast) begin
      fault = "bias_fast high again after the first window";
    end
    fast_low_cycles = `CTRL.bias_fast ? 0 : fast_low_cycles + 1;
    if (fault != "" && !fast_wrong) begin
      fast_wrong = 1'b1;
      fail(fault);
    end
  end

  // Spine clock gate, as the top retimes clk_en: a flop on clk_div, then one on the ring clock, and
  // the gate's latch passes a change from the ring cycle after that. The gate is taken as possibly
  // open from the first divided edge that sees clk_en high until two ring periods after the second
  // divided edge that sees it low, since the first flop may miss the first edge.
  localparam real F_REF_HZ = 50.0e6;
  localparam int LOCK_TO_GATE_CYCLES = 3;
  localparam real TRACK_WINDOWS_US = 16 * 64 / 50.0;
  logic gate_div = 1'b0;
  real gate_close_by_ns = -1.0;
  bit gate_judged = 1'b0;
  bit gate_wrong = 1'b0;
  real excess_pct = -100.0, excess_judged_pct = -100.0;
  int gate_closings = 0;
  int lock_without_gate = 0;

  function automatic bit gate_maybe_open();
    return gate_div || $realtime < gate_close_by_ns;
  endfunction

  function automatic real ring_excess_pct();
    return 100.0 * (`LOOP.frequency_hz / (real'(divider_n) * F_REF_HZ) - 1.0);
  endfunction

  task automatic gate_fault(input string reason);
    if (!gate_wrong) begin
      gate_wrong = 1'b1;
      fail(reason);
    end
  endtask

  int low_edges = 0;

  always @(posedge clk_div) begin
    low_edges = clk_en ? 0 : low_edges + 1;
    if (clk_en) gate_div = 1'b1;
    else if (low_edges == 2) begin
      gate_div = 1'b0;
      gate_close_by_ns = $realtime + 2.0e9 / `LOOP.frequency_hz;
    end
  end

  always @(negedge clk_en) if (lock_first_us >= 0) gate_closings++;

  // the fabric sees the ring whenever the gate may be open. After an increase of one, the ring's
  // rate within a divider cycle carries the proportional path's pulses, and the step's overshoot
  // is judged on the mean over each divider cycle, as the retune_overshoot row defines it.
  bit excess_by_cycles = 1'b0;
  always @(`LOOP.frequency_hz or gate_div or divider_n) begin
    if (gate_maybe_open() && !excess_by_cycles) begin
      if (ring_excess_pct() > excess_pct) excess_pct = ring_excess_pct();
      if (gate_judged && ring_excess_pct() > excess_judged_pct) excess_judged_pct = ring_excess_pct();
    end
  end

  // The band, preset and N may move only behind a shut gate, except an increase of one in N
  logic [4:0] divider_before = 5'd16;

  always @(`CTRL.band)
    if (gate_maybe_open() && rst_n) gate_fault($sformatf("band moved to %0d with the gate open", `CTRL.band));

  always @(posedge `CTRL.preset) if (gate_maybe_open()) gate_fault("preset rose with the gate open");

  always @(divider_n) begin
    if (gate_maybe_open() && divider_n != divider_before + 5'd1 && rst_n)
      gate_fault($sformatf("divider's N moved from %0d to %0d with the gate open", divider_before, divider_n));
    divider_before = divider_n;
  end

  // clk_en low in reset, the bias wait, every search and cal_fail, and high in lock
  always @(negedge clk_ref) begin
    if (clk_en && (!rst_n || `CTRL.preset))
      gate_fault($sformatf("clk_en high in %s", rst_n ? `CTRL.state.name() : "reset"));
    lock_without_gate = lock && !clk_en ? lock_without_gate + 1 : 0;
    if (lock_without_gate > LOCK_TO_GATE_CYCLES)
      gate_fault($sformatf("clk_en still low %0d reference cycles into lock", lock_without_gate));
  end

  // After a new N: the ring's mean over each divider cycle against N x 50 MHz (20 ns over the
  // cycle's length, less 1), its peak, and guard trips
  bit step_watch = 1'b0;
  real divider_rise_ns = -1.0;
  real overshoot_pct = -100.0;
  real peak_hz = 0.0;
  int guard_trips = 0, armed_trips = 0;

  always @(posedge clk_div) begin
    if (step_watch && divider_rise_ns > 0.0 && 1.0e9 / F_REF_HZ / ($realtime - divider_rise_ns) - 1.0 > overshoot_pct / 100.0)
      overshoot_pct = 100.0 * (1.0e9 / F_REF_HZ / ($realtime - divider_rise_ns) - 1.0);
    divider_rise_ns = $realtime;
  end

  always @(`LOOP.frequency_hz) if (step_watch && `LOOP.frequency_hz > peak_hz) peak_hz = `LOOP.frequency_hz;

  always @(posedge `LOOP.guard) if (step_watch) begin
    guard_trips++;
    if (`CTRL.guard_en) armed_trips++;
  end

  // Optional trace of every window the controller closes
  bit trace;
  initial trace = $test$plusargs("trace");

  always @(posedge clk_ref)
    if (trace && `CTRL.window_done)
      $display("  %0.3f us: state %s, band %0d, count %0d, lock %b, ref_lost %b", $realtime / 1000.0,
               `CTRL.state.name(), `CTRL.band, `CTRL.window_count, lock, ref_lost);

  task automatic fail(input string reason);
    failures++;
    $display("  %s: %s", case_name, reason);
  endtask

  task automatic wait_us(input real us);
    if (us > 0.0) #(us * 1000.0);
  endtask

  // Drop the next k reference edges, then return shifted by shift
  task automatic drop_edges(input int k, input real shift);
    @(posedge clk_ref);
    ref_gap = 1'b1;
    #(20.0 * k + 1.0);
    ref_gap = 1'b0;
    ref_delay_ns = shift;
  endtask

  task automatic wait_lock(input real by_us);
    fork
      @(posedge lock);
      wait_us(by_us);
    join_any
    disable fork;
    if (!lock) fail($sformatf("no lock within %0.1f us", by_us));
  endtask

  function automatic bit band_ok();
    return `CTRL.band >= 4'(band_low) && `CTRL.band <= 4'(band_high);
  endfunction

  // Divided cycles from a reference loss to hold, and the integral node's step
  task automatic reference_loss(input real limit_mv, input int max_cycles, input real outage_us);
    real vint_before, vint_worst, t_missing;
    int cycles;
    bit held;
    @(posedge clk_ref);
    ref_gap = 1'b1;
    #19;
    vint_before = `LOOP.vint;
    vint_worst = 0.0;
    #1;
    t_missing = $realtime;
    cycles = 0;
    held = 1'b0;
    while ($realtime - t_missing < outage_us * 1000.0) begin
      @(posedge clk_div);
      if (!held) cycles++;
      if (`CTRL.hold) held = 1'b1;
      if ((`LOOP.vint - vint_before) * 1000.0 > vint_worst) vint_worst = (`LOOP.vint - vint_before) * 1000.0;
      if ((vint_before - `LOOP.vint) * 1000.0 > vint_worst) vint_worst = (vint_before - `LOOP.vint) * 1000.0;
      if (cycles == max_cycles + 1 && !`CTRL.hold) fail($sformatf("hold not raised within %0d divided cycles", max_cycles));
    end
    $display("  %s: vint step %0.2f mV, hold after %0d divided cycles", case_name, vint_worst, cycles);
    if (vint_worst > limit_mv) fail($sformatf("vint step %0.2f mV over %0.1f mV", vint_worst, limit_mv));
    if (!ref_lost) fail("ref_lost low during the outage");
    if (lock) fail("lock high during the outage");
    if (`CTRL.pfd_en) fail("PFD enabled during the outage");
    if (!clk_en) fail("clk_en low during the outage");
    ref_gap = 1'b0;
  endtask

  // The fabric must stay clocked
  task automatic check_clocked();
    int edges = 0;
    fork
      repeat (10) begin
        @(posedge clk_div);
        edges++;
      end
      #1000;
    join_any
    disable fork;
    if (edges < 10) fail("divided clock stopped");
  endtask

  // Order of events after an outage
  real t_lock_fall, t_guard_en_fall, t_guard_clr_rise;
  bit watch_order = 1'b0;
  bit guard_en_early = 1'b0;

  always @(negedge lock) if (watch_order && t_lock_fall < 0) t_lock_fall = $realtime;
  always @(negedge `CTRL.guard_en) if (watch_order && t_guard_en_fall < 0) t_guard_en_fall = $realtime;
  always @(posedge `CTRL.guard_clr) if (watch_order && t_guard_clr_rise < 0) t_guard_clr_rise = $realtime;
  always @(posedge `CTRL.guard_en) if (watch_order && !lock) guard_en_early = 1'b1;
  always @(posedge clk_ref) if (watch_order && `CTRL.guard_en && !lock && !`CTRL.ref_lost) guard_en_early = 1'b1;

  // A scenario that stalls still ends with a verdict
  initial begin
    #1;
    #((run_us + 100.0) * 1000.0);
    fail("scenario did not finish");
    $display("case %s: fail", case_name);
    $finish;
  end

  initial begin
    int searches_before;
    real t_end;

    // Reset falls at time zero, so that every asynchronous reset sees an edge and the divider's N
    // is set before the loop model starts counting at 1 fs
    rst_n = 1'b0;
    n_div = 5'(n);
    #1;
    `LOOP.ring_scale = ring_scale;
    #100;
    rst_n = 1'b1;
    t_end = run_us * 1000.0;

    case (scenario)
      "lock": begin
        wait_lock(lock_by_us);
        wait_us(run_us - $realtime / 1000.0);
        if (!lock) fail("lock not held to the end");
        if (lock_rises > 1) fail($sformatf("lock rose %0d times", lock_rises));
        if (!band_ok()) fail($sformatf("band %0d outside %0d to %0d", `CTRL.band, band_low, band_high));
        if (`LOOP.vint < vint_low || `LOOP.vint > vint_high)
          fail($sformatf("vint %0.3f V outside %0.2f to %0.2f V", `LOOP.vint, vint_low, vint_high));
      end

      "cal_fail": begin
        wait_us(run_us);
        if (!cal_fail) fail("cal_fail low");
        if (!`CTRL.preset) fail("preset released");
        if (`CTRL.pfd_en) fail("PFD enabled");
        if (lock_rises > 0) fail("lock asserted");
        if (clk_en) fail("clk_en high");
        check_clocked();
      end

      "search_outage": begin
        wait_us(outage_at_us - $realtime / 1000.0);
        if (!`CTRL.preset) fail("search over before the outage");
        drop_edges(outage_edges, 0.0);
        wait_lock(lock_by_us - $realtime / 1000.0);
        wait_us(run_us - $realtime / 1000.0);
        if (!lock) fail("lock not held to the end");
        if (!band_ok()) fail($sformatf("band %0d outside %0d to %0d", `CTRL.band, band_low, band_high));
      end

      "ref_lost": begin
        wait_lock(lock_by_us);
        wait_us(3.0);
        reference_loss(vint_limit_mv, 32, 5.0);
        check_clocked();
        wait_lock(20.0);
        if (gate_closings > 0) fail("clk_en fell after lock");
      end

      "two_outages": begin
        wait_lock(lock_by_us);
        wait_us(3.0);
        reference_loss(vint_limit_mv, 32, 2.0);
        wait_us(gap_us);
        if (`CTRL.guard_en) $display("  %s: guard armed again before the second outage", case_name);
        reference_loss(vint_limit_mv, 32, 2.0);
        wait_lock(20.0);
        if (gate_closings > 0) fail("clk_en fell after lock");
      end

      "guard_rearm": begin
        wait_lock(lock_by_us);
        wait_us(3.0);
        searches_before = searches_started;
        t_lock_fall = -1.0;
        t_guard_en_fall = -1.0;
        t_guard_clr_rise = -1.0;
        watch_order = 1'b1;
        drop_edges(outage_edges, shift_ns);
        wait_us(1.0);
        if (t_lock_fall < 0) fail("lock did not drop");
        if (t_guard_en_fall < 0) fail("guard_en did not drop");
        if (t_guard_clr_rise < 0) fail("guard not cleared");
        if (t_guard_clr_rise >= 0 && (t_guard_clr_rise <= t_lock_fall || t_guard_clr_rise <= t_guard_en_fall))
          fail("guard cleared before lock and guard_en dropped");
        wait_lock(20.0);
        wait_us(2.0);
        if (searches_started != searches_before) fail("a search ran");
        if (guard_en_early) fail("guard armed without lock");
        if (!`CTRL.guard_en) fail("guard not armed again after lock");
        if (gate_closings > 0) fail("clk_en fell after lock");
        $display("  %s: lock fell at %0.3f us, guard_en at %0.3f us, guard_clr rose at %0.3f us", case_name,
                 t_lock_fall / 1000.0, t_guard_en_fall / 1000.0, t_guard_clr_rise / 1000.0);
      end

      "supply_step": begin
        wait_lock(lock_by_us);
        wait_us(3.0);
        searches_before = searches_started;
        `LOOP.ring_scale = scale_after;
        wait_us(run_us - $realtime / 1000.0);
        if (searches_started != searches_before) fail("a search ran");
        if (!lock) fail("lock not kept or regained");
        if (cal_fail) fail("cal_fail set");
        if (gate_closings > 0) fail("clk_en fell after lock");
        $display("  %s: lock rose %0d times", case_name, lock_rises);
      end

      "never_lock": begin
        wait_us(run_us);
        if (lock_rises > 0) fail($sformatf("lock asserted at %0.2f us", lock_first_us));
      end

      // a new search may find a band that reaches, but the short band itself must never hold lock
      "slips_after_lock": begin
        logic [3:0] short_band;
        wait_lock(lock_by_us);
        wait_us(3.0);
        short_band = `CTRL.band;
        searches_before = searches_started;
        `LOOP.ring_scale = scale_after;
        wait_us(5.0);
        if (lock) fail("lock still high 5 us after the ring fell short");
        while ($realtime < t_end) begin
          fork
            @(posedge lock or posedge `CTRL.preset);
            #(t_end - $realtime);
          join_any
          disable fork;
          if (lock && `CTRL.band == short_band && searches_started == searches_before)
            fail($sformatf("lock asserted again on band %0d, which falls short", short_band));
          if (`CTRL.preset) begin
            $display("  %s: search started at %0.2f us", case_name, $realtime / 1000.0);
            break;
          end
        end
        wait_us(run_us - $realtime / 1000.0);
      end

      // A new N while locked. search_after: 0 no search, 1 a search, 2 either. An increase of one
      // keeps the gate open; any other change closes it until lock.
      "retune": begin
        real t_divider_us, t_search_us;
        int closings_before;
        bit searched, increase;
        wait_lock(lock_by_us);
        wait_us(3.0);
        searches_before = searches_started;
        closings_before = gate_closings;
        increase = n_after == n + 1;
        gate_judged = !increase;
        excess_by_cycles = increase;
        step_watch = 1'b1;
        n_div = 5'(n_after);
        wait_us(0.1);
        if (lock || `CTRL.guard_en) fail("lock or guard_en still high 100 ns after the change");

        // the divider's N, then lock or a search
        fork
          wait (divider_n == 5'(n_after));
          wait_us(2.0);
        join_any
        disable fork;
        if (divider_n != 5'(n_after)) fail("the divider's N did not follow within 2 us");
        t_divider_us = $realtime / 1000.0;
        fork
          @(posedge lock);
          @(posedge `CTRL.preset);
          wait_us(30.0);
        join_any
        disable fork;
        searched = `CTRL.preset;
        t_search_us = $realtime / 1000.0;
        if (searched) begin
          $display("  %s: search at %0.2f us, %0.2f us after the divider took N = %0d", case_name, t_search_us,
                   t_search_us - t_divider_us, n_after);
          if (search_after == 0) fail("a search ran");
          if (t_search_us - t_divider_us < TRACK_WINDOWS_US) fail("search before 16 windows of tracking");
          if (gate_closings == closings_before) fail("gate open when the search started");
          wait_lock(25.0);
          $display("  %s: lock again at %0.2f us", case_name, $realtime / 1000.0);
        end else begin
          if (search_after == 1) fail("no search");
          if (!lock) fail("no lock within 30 us of the change");
          $display("  %s: lock again at %0.2f us, %0.2f us after the divider took N = %0d, vint %0.3f V", case_name,
                   t_search_us, t_search_us - t_divider_us, n_after, `LOOP.vint);
        end
        wait_us(3.0);

        if (increase) begin
          $display("  %s: overshoot %0.2f%% over the divider cycles, ring peak %0.2f MHz (%0.2f%%)", case_name,
                   overshoot_pct, peak_hz / 1.0e6, 100.0 * (peak_hz / (n_after * F_REF_HZ) - 1.0));
          if (overshoot_pct > 2.0) fail($sformatf("overshoot %0.2f%% over 2%%", overshoot_pct));
          if (gate_closings != closings_before) fail("clk_en fell on an increase of one");
        end else begin
          $display("  %s: ring at most %0.2f%% above the divider's N x 50 MHz with the gate open after the change",
                   case_name, excess_judged_pct);
          if (excess_judged_pct > 2.0) fail($sformatf("gate open with the ring %0.2f%% above target", excess_judged_pct));
          if (gate_closings == closings_before) fail("clk_en never fell");
        end
        if (armed_trips > 0) fail($sformatf("the armed guard tripped %0d times", armed_trips));
        if (guard_trips > 0) $display("  %s: the 30 ns guard tripped %0d times", case_name, guard_trips);
        if (!lock || !clk_en || !`CTRL.guard_en) fail("lock, clk_en or guard_en low at the end");
        if (`CTRL.ip_code != `CTRL.ip_table || `CTRL.ii_code != `CTRL.ii_table) fail("pump codes not those of the new N");
        if (`LOOP.frequency_hz < n_after * F_REF_HZ * 0.995 || `LOOP.frequency_hz > n_after * F_REF_HZ * 1.005)
          fail($sformatf("ring at %0.2f MHz", `LOOP.frequency_hz / 1e6));
      end

      default: fail({"unknown scenario ", scenario});
    endcase

    if (scenario != "cal_fail" && scenario != "never_lock" && cal_fail) fail("cal_fail set");
    if (!first_window) fail("no search window opened, so bias_fast was not judged");
    // ring above its target with the gate open (after an increase of one, by divider cycle)
    if (excess_pct > -100.0)
      $display("  %s: ring at most %0.2f%% above the divider's N x 50 MHz with the gate open", case_name, excess_pct);
    if (excess_pct > 2.0) fail($sformatf("gate open with the ring %0.2f%% above target", excess_pct));
    $display("  %s: band %0d, ip_code %0d, ii_code %0d, first lock at %0.2f us, vint %0.3f V", case_name,
             `CTRL.band, `CTRL.ip_code, `CTRL.ii_code, lock_first_us, `LOOP.vint);
    $display("case %s: %s", case_name, failures == 0 ? "pass" : "fail");
    $finish;
  end

endmodule
