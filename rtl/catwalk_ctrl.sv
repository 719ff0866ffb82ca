// Start-up, band search, lock detection and reference watchdog for the catwalk loop.
// The reference domain waits for bias, searches the band with vint preset by counting the divided
// clock over 64 reference cycles, reads the upper of the last two bands once more, then enables
// the PFD and judges lock on the same windows.
// The divided-clock domain keeps the window counter (Gray coded) and a watchdog that holds the
// integral pump and stops the PFD when the reference goes missing, without help from the
// reference domain, whose clock is gone at that point.
module catwalk_ctrl (
    input  logic       clk_ref,
    input  logic       clk_div,
    input  logic       rst_n,
    input  logic [4:0] n_div,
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
  localparam int LOCK_WINDOWS = 4;
  localparam int LOST_WINDOWS = 2;
  localparam int TRACK_WINDOWS = 16;
  localparam int SEARCHES_WITHOUT_LOCK = 3;
  localparam int RETURN_EDGES = 8;

  // The synchroniser and the edge compare add three or four divided cycles, so ref_lost rises
  // within 32 divided cycles of the first missing reference edge.
  localparam int WATCHDOG_CYCLES = 28;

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

  always_ff @(posedge clk_ref or negedge ref_rst_n)
    if (!ref_rst_n) begin
      count_meta <= '0;
      count_gray <= '0;
      slip_sync  <= '0;
      guard_sync <= '0;
      lost_sync  <= '0;
      n_meta     <= '0;
      n_sync     <= '0;
    end else begin
      count_meta <= div_gray;
      count_gray <= count_meta;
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

  always_ff @(posedge clk_ref or negedge ref_rst_n)
    if (!ref_rst_n) begin
      tick         <= '0;
      window_start <= '0;
      window_count <= '0;
      window_done  <= 1'b0;
      window_slip  <= 1'b0;
    end else begin
      window_done <= 1'b0;
      if (window_restart) begin
        tick        <= window_settle ? 7'd0 : 7'(SETTLE_CYCLES);
        window_slip <= 1'b0;
      end else begin
        if (slip_event) window_slip <= 1'b1;
        if (tick == 7'(SETTLE_CYCLES)) begin
          window_start <= count_now;
          window_slip  <= slip_event;
        end
        if (tick == 7'(SETTLE_CYCLES + WINDOW_CYCLES)) begin
          window_count <= count_now - window_start;
          window_done  <= 1'b1;
          tick         <= 7'(SETTLE_CYCLES);
        end else begin
          tick <= tick + 7'd1;
        end
      end
    end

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
    FAILED
  } state_t;

  state_t state;
  logic [6:0] wait_cycles;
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

  // The bias filters are bypassed from reset to the end of the bias wait. The first window starts
  // counting ten cycles later, when the step from the opening switches is already on the gates.
  always_ff @(posedge clk_ref or negedge ref_rst_n)
    if (!ref_rst_n) bias_fast <= 1'b1;
    else if (state == BIAS_WAIT && wait_cycles == 7'(BIAS_CYCLES - 1)) bias_fast <= 1'b0;

  always_ff @(posedge clk_ref or negedge ref_rst_n)
    if (!ref_rst_n) begin
      state          <= BIAS_WAIT;
      wait_cycles    <= '0;
      band           <= 4'd8;
      trial          <= 4'd8;
      bit_index      <= 2'd3;
      lower_code     <= '0;
      upper_code     <= '0;
      lower_count    <= '0;
      neighbour_count    <= '0;
      upper_count    <= '0;
      lower_found    <= 1'b0;
      upper_found    <= 1'b0;
      fifth_window   <= 1'b0;
      upper_checked  <= 1'b0;
      upper_low_again <= 1'b0;
      window_tainted <= 1'b0;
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
      n_last         <= '0;
    end else begin
      window_restart <= 1'b0;
      n_last <= n_sync;

      if (state != BIAS_WAIT && n_sync != n_last) begin
        // a new N starts a fresh search
        state         <= PROBE;
        trial         <= 4'd8;
        band          <= 4'd8;
        bit_index     <= 2'd3;
        lower_found   <= 1'b0;
        upper_found   <= 1'b0;
        fifth_window  <= 1'b0;
        upper_checked <= 1'b0;
        upper_low_again <= 1'b0;
        window_tainted <= 1'b0;
        window_restart <= 1'b1;
        window_settle <= 1'b1;
        misses        <= '0;
        searches      <= '0;
        locked        <= 1'b0;
        guard_en      <= 1'b0;
        guard_clr     <= 1'b1;
        preset        <= 1'b1;
        pfd_ref       <= 1'b0;
        hold_ref      <= 1'b0;
        cal_fail      <= 1'b0;
        wait_cycles   <= '0;
      end else begin
        case (state)
          BIAS_WAIT: begin
            wait_cycles <= wait_cycles + 7'd1;
            if (wait_cycles == 7'(GUARD_CLEAR_CYCLES - 1)) guard_clr <= 1'b0;
            if (wait_cycles == 7'(BIAS_CYCLES - 1)) begin
              state          <= PROBE;
              band           <= trial;
              window_restart <= 1'b1;
              window_settle  <= 1'b1;
              window_tainted <= 1'b0;
            end
          end

          PROBE: begin
            if (!window_restart && tick == 7'(GUARD_CLEAR_CYCLES)) guard_clr <= 1'b0;
            if (lost_seen) window_tainted <= 1'b1;
            if (window_done && !window_restart) begin
              state       <= JUDGE;
              wait_cycles <= '0;
            end
          end

          // wait long enough for an outage that ended near the window's close to show up
          JUDGE: begin
            wait_cycles <= wait_cycles + 7'd1;
            if (lost_seen) window_tainted <= 1'b1;
            if (wait_cycles == 7'(JUDGE_CYCLES - 1)) begin
              if (window_tainted || lost_seen) begin
                state <= OUTAGE;
              end else if (upper_checked) begin
                upper_low_again <= window_count + 10'd2 < upper_count;
                state           <= DECIDE;
              end else begin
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

                if (bit_index == 2'd0 && !fifth_window && window_high && trial == 4'd1) begin
                  // band 0 is never probed on the way down, so it gets a window of its own
                  fifth_window   <= 1'b1;
                  trial          <= 4'd0;
                  band           <= 4'd0;
                  state          <= PROBE;
                  window_restart <= 1'b1;
                  window_settle  <= 1'b1;
                end else if (bit_index == 2'd0 || fifth_window) begin
                  state <= DECIDE;
                end else begin
                  trial          <= next_trial;
                  band           <= next_trial;
                  bit_index      <= bit_index - 2'd1;
                  state          <= PROBE;
                  window_restart <= 1'b1;
                  window_settle  <= 1'b1;
                end
              end
            end
          end

          OUTAGE: begin
            if (!lost_seen) begin
              state          <= PROBE;
              window_tainted <= 1'b0;
              window_restart <= 1'b1;
              window_settle  <= 1'b1;
            end
          end

          // An outage shorter than the watchdog leaves no trace but a high count, and it always
          // lands on f + 1, since every later probe lies below it. So f + 1 is read once more
          // before a bracket is accepted. Two honest readings differ by two counts at most.
          DECIDE: if (accepted && lower_found && upper_found && !upper_checked) begin
            upper_checked  <= 1'b1;
            trial          <= upper_code;
            band           <= upper_code;
            state          <= PROBE;
            window_tainted <= 1'b0;
            window_restart <= 1'b1;
            window_settle  <= 1'b1;
          end else begin
            band <= winner;
            upper_checked   <= 1'b0;
            upper_low_again <= 1'b0;
            if (accepted && !upper_low_again) begin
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
              trial          <= 4'd8;
              band           <= 4'd8;
              bit_index      <= 2'd3;
              lower_found    <= 1'b0;
              upper_found    <= 1'b0;
              fifth_window   <= 1'b0;
              window_tainted <= 1'b0;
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
                  if (searches == 2'(SEARCHES_WITHOUT_LOCK)) begin
                    state    <= FAILED;
                    cal_fail <= 1'b1;
                    preset   <= 1'b1;
                    pfd_ref  <= 1'b0;
                  end else begin
                    state          <= PROBE;
                    preset         <= 1'b1;
                    pfd_ref        <= 1'b0;
                    trial          <= 4'd8;
                    band           <= 4'd8;
                    bit_index      <= 2'd3;
                    lower_found    <= 1'b0;
                    upper_found    <= 1'b0;
                    fifth_window   <= 1'b0;
                    window_tainted <= 1'b0;
                    window_restart <= 1'b1;
                    window_settle  <= 1'b1;
                    guard_clr      <= 1'b1;
                  end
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
            wait_cycles <= wait_cycles + 7'd1;
            if (wait_cycles == 7'(GUARD_CLEAR_CYCLES - 1)) begin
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

          FAILED: ;

          default: state <= BIAS_WAIT;
        endcase
      end
    end

  // Pump codes
  logic [4:0] ip_table, ii_table;

  catwalk_pump_table pump_table (
      .n_div  (n_sync),
      .band   (band),
      .ip_code(ip_table),
      .ii_code(ii_table)
  );

  always_ff @(posedge clk_ref or negedge ref_rst_n)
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
