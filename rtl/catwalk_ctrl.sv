// Start-up, band search, lock detection and reference watchdog for the catwalk loop.
// The reference domain waits for bias, searches the band with vint preset by counting the divided
// clock over 64 reference cycles, reads the upper of the last two bands once more, then enables
// the PFD and judges lock on the same windows.
// clk_en opens the spine's clock gate at lock and keeps it open while the loop tracks; a new N
// other than N + 1 closes it and reaches the divider only once the gate is shut.
// The divided-clock domain keeps the window counter (Gray coded) and a watchdog that holds the
// integral pump and stops the PFD when the reference goes missing, without help from the
// reference domain, whose clock is gone at that point.
module catwalk_ctrl (
    input  logic       clk_ref,
    input  logic       clk_div,
    input  logic       rst_n,
    input  logic [4:0] n_div,
    output logic [4:0] divider_n,
    output logic [3:0] band,
    output logic [4:0] ip_code,
    output logic [4:0] ii_code,
    output logic       bias_fast,
    input  logic       guard,
    input  logic       slip,
    output logic       guard_en,
    output logic       guard_clr,
    output logic       preset,
    output logic       pfd_en,
    output logic       hold,
    output logic       clk_en,
    output logic       lock,
    output logic       ref_lost,
    output logic       cal_fail
);

  // bias_fast shorts the band DAC's 2 M gate filters, whose lines settle within 0.8 us of enable at
  // every corner, so 1 us of wait is enough. Open, the filters take tens of microseconds.
  localparam int BIAS_CYCLES = 50;
  localparam int GUARD_CLEAR_CYCLES = 4;
  localparam int SETTLE_CYCLES = 8;
  localparam int WINDOW_CYCLES = 64;
  localparam int TARGET = 64;
  localparam int JUDGE_CYCLES = 3;
  localparam int SYNC_CYCLES = 2;
  localparam int LOCK_WINDOWS = 4;
  localparam int LOST_WINDOWS = 2;
  localparam int TRACK_WINDOWS = 16;
  localparam int SEARCHES_WITHOUT_LOCK = 3;
  localparam int RETURN_EDGES = 8;

  // The synchroniser and the edge compare add three or four divided cycles, so ref_lost rises
  // within 32 divided cycles of the first missing reference edge.
  localparam int WATCHDOG_CYCLES = 28;

  // clk_en reaches the spine's gate through a flop on clk_div and then one on the ring clock. The
  // band or N moves only after clk_en has been low this long. 160 ns covers two divided periods
  // of a 250 MHz ring at N = 16 (128 ns) and the ring edges after them. The slowest ring that the
  // loop can track, band 0 with vint at 0.4 V, runs at 330 MHz at ss.
  localparam int GATE_CLOSE_CYCLES = 8;

  // Reset release, one synchroniser per domain
  logic [1:0] ref_reset_sync;
  logic [1:0] div_reset_sync;
  logic ref_rst_n, div_rst_n;

  always_ff @(posedge clk_ref or negedge rst_n)
    if (!rst_n) ref_reset_sync <= '0;
    else ref_reset_sync <= {ref_reset_sync[0], 1'b1};

  always_ff @(posedge clk_div or negedge rst_n)
    if (!rst_n) div_reset_sync <= '0;
    else div_reset_sync <= {div_reset_sync[0], 1'b1};

  assign ref_rst_n = ref_reset_sync[1];
  assign div_rst_n = div_reset_sync[1];

  // Divided-clock counter, Gray coded for the crossing
  logic [9:0] div_count, div_gray;

  always_ff @(posedge clk_div or negedge div_rst_n)
    if (!div_rst_n) begin
      div_count <= '0;
      div_gray  <= '0;
    end else begin
      div_count <= div_count + 10'd1;
      div_gray  <= (div_count + 10'd1) ^ ((div_count + 10'd1) >> 1);
    end

  // Reference heartbeat, Gray coded for the watchdog
  logic [2:0] ref_phase, ref_gray;

  always_ff @(posedge clk_ref or negedge ref_rst_n)
    if (!ref_rst_n) begin
      ref_phase <= '0;
      ref_gray  <= '0;
    end else begin
      ref_phase <= ref_phase + 3'd1;
      ref_gray  <= (ref_phase + 3'd1) ^ ((ref_phase + 3'd1) >> 1);
    end

  // Watchdog
  logic [2:0] heartbeat_meta, heartbeat, heartbeat_last;
  logic [4:0] quiet_cycles;
  logic [3:0] return_edges;
  logic ref_lost_div;
  logic heartbeat_moved;

  assign heartbeat_moved = heartbeat != heartbeat_last;

  always_ff @(posedge clk_div or negedge div_rst_n)
    if (!div_rst_n) begin
      heartbeat_meta <= '0;
      heartbeat      <= '0;
      heartbeat_last <= '0;
      quiet_cycles   <= '0;
      return_edges   <= '0;
      ref_lost_div   <= 1'b0;
    end else begin
      heartbeat_meta <= ref_gray;
      heartbeat      <= heartbeat_meta;
      heartbeat_last <= heartbeat;

      if (heartbeat_moved) quiet_cycles <= '0;
      else if (quiet_cycles != 5'(WATCHDOG_CYCLES)) quiet_cycles <= quiet_cycles + 5'd1;

      if (!heartbeat_moved && quiet_cycles == 5'(WATCHDOG_CYCLES - 1)) begin
        ref_lost_div <= 1'b1;
        return_edges <= '0;
      end else if (ref_lost_div && heartbeat_moved) begin
        if (return_edges == 4'(RETURN_EDGES - 1)) ref_lost_div <= 1'b0;
        return_edges <= return_edges + 4'd1;
      end
    end

  // Slip pulses are a few nanoseconds wide, so each one toggles a flop of its own
  logic slip_toggle;

  always_ff @(posedge slip or negedge rst_n)
    if (!rst_n) slip_toggle <= 1'b0;
    else slip_toggle <= ~slip_toggle;

  // Crossings into the reference domain
  logic [9:0] count_meta, count_gray, count_now;
  logic [2:0] slip_sync;
  logic [1:0] guard_sync, lost_sync;
  logic [4:0] n_meta, n_sync, n_last;
  logic slip_event, guard_seen, lost_seen;

  // N reads 16 until the synchroniser has filled, so the divider never counts zero
  always_ff @(posedge clk_ref or negedge ref_rst_n)
    if (!ref_rst_n) begin
      slip_sync  <= '0;
      guard_sync <= '0;
      lost_sync  <= '0;
      n_meta     <= 5'd16;
      n_sync     <= 5'd16;
    end else begin
      slip_sync  <= {slip_sync[1:0], slip_toggle};
      guard_sync <= {guard_sync[0], guard};
      lost_sync  <= {lost_sync[0], ref_lost_div};
      n_meta     <= n_div;
      n_sync     <= n_meta;
    end

  function automatic logic [9:0] gray_to_binary(input logic [9:0] gray);
    logic [9:0] binary;
    binary[9] = gray[9];
    for (int i = 8; i >= 0; i--) binary[i] = binary[i+1] ^ gray[i];
    return binary;
  endfunction

  assign count_now = gray_to_binary(count_gray);

  assign slip_event = slip_sync[2] != slip_sync[1];
  assign guard_seen = guard_sync[1];
  assign lost_seen  = lost_sync[1];

  // Measurement windows
  logic [6:0] tick;
  logic [9:0] window_start;
  logic [9:0] window_count;
  logic window_done;
  logic window_restart, window_settle;
  logic window_slip;
  logic window_opens, window_closes;
  logic start_clock, count_clock;

  assign window_opens  = !window_restart && tick == 7'(SETTLE_CYCLES);
  assign window_closes = !window_restart && tick == 7'(SETTLE_CYCLES + WINDOW_CYCLES);

  always_ff @(posedge clk_ref or negedge ref_rst_n)
    if (!ref_rst_n) begin
      tick        <= '0;
      window_done <= 1'b0;
      window_slip <= 1'b0;
    end else begin
      window_done <= 1'b0;
      if (window_restart) begin
        tick        <= window_settle ? 7'd0 : 7'(SETTLE_CYCLES - SYNC_CYCLES);
        window_slip <= 1'b0;
      end else begin
        if (slip_event) window_slip <= 1'b1;
        if (window_opens) window_slip <= slip_event;
        if (window_closes) begin
          window_done <= 1'b1;
          tick        <= 7'(SETTLE_CYCLES);
        end else begin
          tick <= tick + 7'd1;
        end
      end
    end

  // The count's synchroniser runs only in the two cycles before either end of a window reads it,
  // which is why a restart without settling leaves those two cycles before the window opens.
  // Every gate passes the clock in reset, because Verilator applies a reset that is low from time
  // zero only at a clock edge.
  logic sync_clock;

  catwalk_clock_gate sync_gate (
      .clk   (clk_ref),
      .enable((tick >= 7'(SETTLE_CYCLES - SYNC_CYCLES) && tick < 7'(SETTLE_CYCLES))
              || tick >= 7'(SETTLE_CYCLES + WINDOW_CYCLES - SYNC_CYCLES) || !ref_rst_n),
      .gated (sync_clock)
  );

  always_ff @(posedge sync_clock or negedge ref_rst_n)
    if (!ref_rst_n) begin
      count_meta <= '0;
      count_gray <= '0;
    end else begin
      count_meta <= div_gray;
      count_gray <= count_meta;
    end

  // The two ends of a window load once in 64 or 72 cycles, so each gets a clock of its own
  catwalk_clock_gate start_gate (
      .clk   (clk_ref),
      .enable(window_opens || !ref_rst_n),
      .gated (start_clock)
  );

  catwalk_clock_gate count_gate (
      .clk   (clk_ref),
      .enable(window_closes || !ref_rst_n),
      .gated (count_clock)
  );

  always_ff @(posedge start_clock or negedge ref_rst_n)
    if (!ref_rst_n) window_start <= '0;
    else window_start <= count_now;

  always_ff @(posedge count_clock or negedge ref_rst_n)
    if (!ref_rst_n) window_count <= '0;
    else window_count <= count_now - window_start;

  // Window judgements
  logic [9:0] offset;
  logic window_good, window_bad, window_high;

  assign offset      = window_count >= 10'(TARGET) ? window_count - 10'(TARGET) : 10'(TARGET) - window_count;
  assign window_high = window_count > 10'(TARGET);
  assign window_good = offset <= 10'd1 && !window_slip;
  assign window_bad  = offset >= 10'd3;

  // Search decision
  logic [3:0] trial, lower_code, upper_code;
  logic [9:0] lower_count, neighbour_count, upper_count;
  logic lower_found, upper_found;
  logic [1:0] bit_index;
  logic [9:0] step, lower_gap, upper_gap, winner_gap;
  logic winner_upper, accepted;
  logic [3:0] winner;
  logic [3:0] next_trial;

  assign next_trial = (window_high ? trial & ~(4'd1 << bit_index) : trial) | (4'd1 << (bit_index - 2'd1));

  always_comb begin
    lower_gap = 10'(TARGET) - lower_count;
    upper_gap = upper_count - 10'(TARGET);
    winner_upper = 1'b0;
    step = '0;
    winner_gap = '0;
    accepted = 1'b0;

    if (lower_found && upper_found) begin
      // f and f + 1 bracket the target
      winner_upper = upper_gap < lower_gap;
      winner_gap = winner_upper ? upper_gap : lower_gap;
      step = upper_count - lower_count;
      accepted = upper_code == lower_code + 4'd1;
    end else if (lower_found) begin
      // code 15 reads low, so the step from 14 stands in
      winner_gap = lower_gap;
      step = lower_count - neighbour_count;
      accepted = lower_count > neighbour_count;
    end else begin
      // code 0 reads high, so the step to 1 stands in
      winner_upper = 1'b1;
      winner_gap = upper_gap;
      step = neighbour_count - upper_count;
      accepted = neighbour_count > upper_count;
    end

    accepted = accepted && ({winner_gap, 1'b0} <= {1'b0, step} + 11'd2);
    winner = winner_upper ? upper_code : lower_code;
  end

  // Sequencer
  typedef enum logic [3:0] {
    BIAS_WAIT,
    PROBE,
    JUDGE,
    OUTAGE,
    DECIDE,
    TRACK,
    RECOVER,
    CLEAR,
    RESUME,
    CLOSE,
    FAILED
  } state_t;

  state_t state;
  logic [5:0] wait_cycles;
  logic [2:0] good_windows;
  logic [1:0] bad_windows;
  logic [4:0] track_windows;
  logic [1:0] misses;
  logic [1:0] searches;
  logic window_tainted;
  logic fifth_window;
  logic upper_checked, upper_low_again;
  logic locked;
  logic hold_ref, pfd_ref;
  logic close_fails;
  logic gate_waits;
  logic [4:0] divider_next;
  logic [3:0] closed_cycles;

  // Decisions that both the sequencer and the search registers act on
  logic tracking, n_changed, retune, increase_of_one;
  logic judged, fifth_due, second_read, search_passed;
  logic search_restart, search_retry, close_search, search_start;
  logic gate_shut, divider_update;

  always_comb begin
    tracking        = state == TRACK || state == RECOVER || state == CLEAR || state == RESUME;
    gate_shut       = closed_cycles == 4'(GATE_CLOSE_CYCLES);
    n_changed       = state != BIAS_WAIT && n_sync != n_last;
    retune          = n_changed && tracking;
    increase_of_one = n_sync == divider_next + 5'd1;
    judged          = state == JUDGE && wait_cycles == 6'(JUDGE_CYCLES - 1) && !window_tainted && !lost_seen;
    fifth_due       = bit_index == 2'd0 && !fifth_window && window_high && trial == 4'd1;
    second_read     = accepted && lower_found && upper_found && !upper_checked;
    search_passed   = accepted && !upper_low_again;
    search_restart  = n_changed && !tracking && state != CLOSE;
    search_retry    = !n_changed && state == DECIDE && !second_read && !search_passed && misses != 2'd1;
    close_search    = !n_changed && state == CLOSE && gate_shut && !close_fails;
    search_start    = search_restart || search_retry || close_search;

    // An increase of one passes at once while the loop tracks, because the ring then rises toward
    // the new target from below. Any other change waits until the gate is shut.
    divider_update  = n_sync != divider_next && (gate_shut || (tracking && increase_of_one));
  end

  // The bias filters are bypassed from reset to the end of the bias wait. The first window starts
  // counting ten cycles later, when the step from the opening switches is already on the gates.
  always_ff @(posedge clk_ref or negedge ref_rst_n)
    if (!ref_rst_n) bias_fast <= 1'b1;
    else if (state == BIAS_WAIT && wait_cycles == 6'(BIAS_CYCLES - 1)) bias_fast <= 1'b0;

  // In lock the sequencer's registers change only on a window's close, a new N, a guard trip or
  // an outage, so their clock stops in between.
  logic sequence_clock, sequence_busy;

  assign sequence_busy = state != TRACK || n_changed || guard_seen || lost_seen || window_done || window_restart
                         || divider_update;

  catwalk_clock_gate sequence_gate (
      .clk   (clk_ref),
      .enable(sequence_busy || !ref_rst_n),
      .gated (sequence_clock)
  );

  always_ff @(posedge sequence_clock or negedge ref_rst_n)
    if (!ref_rst_n) begin
      state          <= BIAS_WAIT;
      wait_cycles    <= '0;
      window_restart <= 1'b1;
      window_settle  <= 1'b1;
      good_windows   <= '0;
      bad_windows    <= '0;
      track_windows  <= '0;
      misses         <= '0;
      searches       <= '0;
      locked         <= 1'b0;
      guard_en       <= 1'b0;
      guard_clr      <= 1'b1;
      preset         <= 1'b1;
      pfd_ref        <= 1'b0;
      hold_ref       <= 1'b0;
      cal_fail       <= 1'b0;
      close_fails    <= 1'b0;
      n_last         <= '0;
    end else begin
      window_restart <= 1'b0;
      n_last <= n_sync;

      if (retune) begin
        // A new N while tracking. The armed guard would trip on the step's phase error, so lock and
        // guard_en drop at once and the lock windows start again.
        locked         <= 1'b0;
        guard_en       <= 1'b0;
        good_windows   <= '0;
        bad_windows    <= '0;
        track_windows  <= '0;
        window_restart <= 1'b1;
        window_settle  <= 1'b0;
      end else if (search_restart) begin
        // a new N during a search or after cal_fail starts a fresh search
        state          <= PROBE;
        window_restart <= 1'b1;
        window_settle  <= 1'b1;
        misses         <= '0;
        searches       <= '0;
        locked         <= 1'b0;
        guard_en       <= 1'b0;
        guard_clr      <= 1'b1;
        preset         <= 1'b1;
        pfd_ref        <= 1'b0;
        hold_ref       <= 1'b0;
        cal_fail       <= 1'b0;
        wait_cycles    <= '0;
      end else if (n_changed) begin
        // the gate is closing for a search already, which now starts afresh
        close_fails <= 1'b0;
        misses      <= '0;
        searches    <= '0;
      end else begin
        case (state)
          BIAS_WAIT: begin
            wait_cycles <= wait_cycles + 6'd1;
            if (wait_cycles == 6'(GUARD_CLEAR_CYCLES - 1)) guard_clr <= 1'b0;
            if (wait_cycles == 6'(BIAS_CYCLES - 1)) begin
              state          <= PROBE;
              window_restart <= 1'b1;
              window_settle  <= 1'b1;
            end
          end

          PROBE: begin
            if (!window_restart && tick == 7'(GUARD_CLEAR_CYCLES)) guard_clr <= 1'b0;
            if (window_done && !window_restart) begin
              state       <= JUDGE;
              wait_cycles <= '0;
            end
          end

          // wait long enough for an outage that ended near the window's close to show up
          JUDGE: begin
            wait_cycles <= wait_cycles + 6'd1;
            if (wait_cycles == 6'(JUDGE_CYCLES - 1)) begin
              if (!judged) begin
                state <= OUTAGE;
              end else if (upper_checked || (bit_index == 2'd0 && !fifth_due) || fifth_window) begin
                state <= DECIDE;
              end else begin
                state          <= PROBE;
                window_restart <= 1'b1;
                window_settle  <= 1'b1;
              end
            end
          end

          OUTAGE: begin
            if (!lost_seen) begin
              state          <= PROBE;
              window_restart <= 1'b1;
              window_settle  <= 1'b1;
            end
          end

          DECIDE: begin
            if (second_read) begin
              state          <= PROBE;
              window_restart <= 1'b1;
              window_settle  <= 1'b1;
            end else if (search_passed) begin
              state          <= TRACK;
              misses         <= '0;
              searches       <= searches + 2'd1;
              preset         <= 1'b0;
              pfd_ref        <= 1'b1;
              good_windows   <= '0;
              bad_windows    <= '0;
              track_windows  <= '0;
              window_restart <= 1'b1;
              window_settle  <= 1'b0;
            end else if (misses == 2'd1) begin
              state    <= FAILED;
              cal_fail <= 1'b1;
            end else begin
              misses         <= misses + 2'd1;
              state          <= PROBE;
              window_restart <= 1'b1;
              window_settle  <= 1'b1;
            end
          end

          TRACK: begin
            if (guard_seen || lost_seen) begin
              state    <= RECOVER;
              locked   <= 1'b0;
              guard_en <= 1'b0;
              pfd_ref  <= 1'b0;
              hold_ref <= 1'b1;
            end else if (window_done && !window_restart) begin
              if (!locked) begin
                good_windows <= window_good ? good_windows + 3'd1 : 3'd0;
                track_windows <= track_windows + 5'd1;
                if (window_good && good_windows == 3'(LOCK_WINDOWS - 1)) begin
                  locked      <= 1'b1;
                  guard_en    <= 1'b1;
                  searches    <= '0;
                  bad_windows <= '0;
                end else if (track_windows == 5'(TRACK_WINDOWS - 1)) begin
                  state       <= CLOSE;
                  close_fails <= searches == 2'(SEARCHES_WITHOUT_LOCK);
                end
              end else if (window_slip || (window_bad && bad_windows == 2'(LOST_WINDOWS - 1))) begin
                locked        <= 1'b0;
                guard_en      <= 1'b0;
                good_windows  <= '0;
                bad_windows   <= '0;
                track_windows <= '0;
              end else begin
                bad_windows <= window_bad ? bad_windows + 2'd1 : 2'd0;
              end
            end
          end

          // lock and guard_en are already low here, so the guard is cleared only after they drop
          RECOVER: begin
            if (!lost_seen) begin
              state       <= CLEAR;
              guard_clr   <= 1'b1;
              wait_cycles <= '0;
            end
          end

          CLEAR: begin
            wait_cycles <= wait_cycles + 6'd1;
            if (wait_cycles == 6'(GUARD_CLEAR_CYCLES - 1)) begin
              guard_clr   <= 1'b0;
              state       <= RESUME;
            end
          end

          RESUME: begin
            if (lost_seen) state <= RECOVER;
            else if (!guard_seen) begin
              state          <= TRACK;
              pfd_ref        <= 1'b1;
              hold_ref       <= 1'b0;
              good_windows   <= '0;
              bad_windows    <= '0;
              track_windows  <= '0;
              window_restart <= 1'b1;
              window_settle  <= 1'b0;
            end
          end

          // The loop keeps tracking until the spine's gate is shut, and only then do the band and
          // vint move for a search, or preset return with cal_fail.
          CLOSE: begin
            if (gate_shut) begin
              preset  <= 1'b1;
              pfd_ref <= 1'b0;
              if (close_fails) begin
                state    <= FAILED;
                cal_fail <= 1'b1;
              end else begin
                state          <= PROBE;
                window_restart <= 1'b1;
                window_settle  <= 1'b1;
                guard_clr      <= 1'b1;
              end
            end
          end

          FAILED: ;

          default: state <= BIAS_WAIT;
        endcase
      end

      // a new N that reaches the divider while tracking starts the lock windows again
      if (divider_update && tracking) begin
        good_windows   <= '0;
        bad_windows    <= '0;
        track_windows  <= '0;
        window_restart <= 1'b1;
        window_settle  <= 1'b0;
      end
    end

  // Search registers
  // They idle once a band is accepted, so their clock stops outside the search.
  logic search_clock, searching;

  assign searching = state == PROBE || state == JUDGE || state == OUTAGE || state == DECIDE;

  catwalk_clock_gate search_gate (
      .clk   (clk_ref),
      .enable(search_start || searching || !ref_rst_n),
      .gated (search_clock)
  );

  always_ff @(posedge search_clock or negedge ref_rst_n)
    if (!ref_rst_n) begin
      band            <= 4'd8;
      trial           <= 4'd8;
      bit_index       <= 2'd3;
      lower_code      <= '0;
      upper_code      <= '0;
      lower_count     <= '0;
      neighbour_count <= '0;
      upper_count     <= '0;
      lower_found     <= 1'b0;
      upper_found     <= 1'b0;
      fifth_window    <= 1'b0;
      upper_checked   <= 1'b0;
      upper_low_again <= 1'b0;
      window_tainted  <= 1'b0;
    end else if (search_start) begin
      band            <= 4'd8;
      trial           <= 4'd8;
      bit_index       <= 2'd3;
      lower_found     <= 1'b0;
      upper_found     <= 1'b0;
      fifth_window    <= 1'b0;
      upper_checked   <= 1'b0;
      upper_low_again <= 1'b0;
      window_tainted  <= 1'b0;
    end else begin
      case (state)
        PROBE: if (lost_seen) window_tainted <= 1'b1;

        JUDGE: begin
          if (lost_seen) window_tainted <= 1'b1;
          if (judged && upper_checked) begin
            upper_low_again <= window_count + 10'd2 < upper_count;
          end else if (judged) begin
            if (window_high) begin
              upper_found <= 1'b1;
              upper_code  <= trial;
              upper_count <= window_count;
            end else begin
              lower_found <= 1'b1;
              lower_code  <= trial;
              lower_count <= window_count;
            end

            // keep the neighbour that stands in for the step at code 0 or 15
            if (fifth_window) neighbour_count <= upper_count;
            else if (!window_high && lower_found) neighbour_count <= lower_count;

            if (fifth_due) begin
              // band 0 is never probed on the way down, so it gets a window of its own
              fifth_window <= 1'b1;
              trial        <= 4'd0;
              band         <= 4'd0;
            end else if (bit_index != 2'd0 && !fifth_window) begin
              trial     <= next_trial;
              band      <= next_trial;
              bit_index <= bit_index - 2'd1;
            end
          end
        end

        OUTAGE: if (!lost_seen) window_tainted <= 1'b0;

        // An outage shorter than the watchdog leaves no trace but a high count, and it always
        // lands on f + 1, since every later probe lies below it. So f + 1 is read once more
        // before a bracket is accepted. Two honest readings differ by two counts at most.
        DECIDE: begin
          upper_checked   <= second_read;
          upper_low_again <= 1'b0;
          if (second_read) begin
            trial          <= upper_code;
            band           <= upper_code;
            window_tainted <= 1'b0;
          end else begin
            band <= winner;
          end
        end

        default: ;
      endcase
    end

  // Spine clock gate and the divider's N
  // clk_en falls in the same cycle as a retune that closes the gate, and the divider's N follows
  // only once clk_en has been low for GATE_CLOSE_CYCLES.
  // After reset, a search, cal_fail or a retune that closes it, the gate waits for lock, since the
  // ring can pull in from a few percent above its target once the band is accepted. A lock lost
  // while tracking (holdover, a guard trip) leaves it open.
  always_ff @(posedge clk_ref or negedge ref_rst_n)
    if (!ref_rst_n) gate_waits <= 1'b1;
    else if (!tracking || (retune && !increase_of_one)) gate_waits <= 1'b1;
    else if (locked) gate_waits <= 1'b0;

  always_ff @(posedge clk_ref or negedge ref_rst_n)
    if (!ref_rst_n) clk_en <= 1'b0;
    else clk_en <= tracking && !gate_waits && !(retune && !increase_of_one);

  always_ff @(posedge clk_ref or negedge ref_rst_n)
    if (!ref_rst_n) closed_cycles <= 4'(GATE_CLOSE_CYCLES);
    else if (clk_en) closed_cycles <= '0;
    else if (!gate_shut) closed_cycles <= closed_cycles + 4'd1;

  always_ff @(posedge clk_ref or negedge ref_rst_n)
    if (!ref_rst_n) divider_next <= 5'd16;
    else if (divider_update) divider_next <= n_sync;

  // In lock the divider reloads next to the rising reference edge, so its N changes on the
  // falling edge, half a period away from the reload. rst_n itself resets it, so the divider
  // counts 16 from the moment reset is asserted. Its input stays 16 for two cycles after the
  // release, so the release needs no synchroniser here.
  always_ff @(negedge clk_ref or negedge rst_n)
    if (!rst_n) divider_n <= 5'd16;
    else divider_n <= divider_next;

  // Pump codes, for the N that the divider counts
  logic [4:0] ip_table, ii_table;
  logic code_clock;

  catwalk_pump_table pump_table (
      .n_div  (divider_next),
      .band   (band),
      .ip_code(ip_table),
      .ii_code(ii_table)
  );

  catwalk_clock_gate code_gate (
      .clk   (clk_ref),
      .enable(ip_table != ip_code || ii_table != ii_code || !ref_rst_n),
      .gated (code_clock)
  );

  always_ff @(posedge code_clock or negedge ref_rst_n)
    if (!ref_rst_n) begin
      ip_code <= 5'd1;
      ii_code <= 5'd1;
    end else begin
      ip_code <= ip_table;
      ii_code <= ii_table;
    end

  // The watchdog acts on the PFD and the pump directly, since the reference domain has no clock then
  assign pfd_en   = pfd_ref && !ref_lost_div;
  assign hold     = hold_ref || ref_lost_div;
  assign ref_lost = ref_lost_div;
  assign lock     = locked && !ref_lost_div;

endmodule
