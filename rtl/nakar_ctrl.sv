module nakar_ctrl (
  input  logic clk, rst_n, fb8, cmp_out, sclk, csn, mosi,
  output logic miso,
  output logic [4:0] band, cs,
  output logic [1:0] tsel,
  output logic [2:0] icp,
  output logic hold, tail_pre, gate_pre, pfd_en, cmp_sample,
  output logic [1:0] cmp_sel,
  output logic lock, cal_fail
);

  `include "nakar_icp_table.svh"

  localparam logic [8:0] HALF_WINDOW = 9'd128;
  localparam logic [3:0] PRECHARGE = 4'd13;
  localparam logic [9:0] SAMPLE = 10'd3;
  localparam logic [7:0] BIAS_WAIT = 8'd97;

  // sel change to a decision; the comparator's upper window at slow reads wrong for up to
  // 14 cycles after a switch from the lower one, so every window decision waits 16
  localparam logic [9:0] DECISION = 10'd16;

  localparam logic [1:0] TAIL_I1 = 2'b01, TAIL_I2 = 2'b10, TAIL_I3 = 2'b11;
  localparam logic [1:0] CMP_TRIM = 2'b00, CMP_LOW = 2'b01, CMP_HIGH = 2'b10, CMP_IDLE = 2'b11;

  typedef enum logic [4:0] {
    BIAS          = 5'd0,
    SEARCH_START  = 5'd1,
    SEARCH_SETTLE = 5'd2,
    SEARCH_COUNT  = 5'd3,
    ACQUIRE       = 5'd4,
    WINDOW_START  = 5'd5,
    WINDOW_LOW    = 5'd6,
    WINDOW_HIGH   = 5'd7,
    WINDOW_STEP   = 5'd8,
    TRIM_ENTER    = 5'd9,
    TRIM_RETURN   = 5'd10,
    TRIM_SAMPLE   = 5'd11,
    TRIM_STEP     = 5'd12,
    TRIM_SETTLE   = 5'd13,
    TRIM_ABORT    = 5'd14,
    TRIM_LEAVE    = 5'd15,
    TRIM_EXIT     = 5'd16,
    LOCK_START    = 5'd17,
    LOCK_WAIT     = 5'd18,
    LOCKED        = 5'd19
  } state_t;

  typedef enum logic [1:0] {
    CHECK_CLOSE = 2'd0,
    CHECK_TRIM  = 2'd1,
    CHECK_PAIR  = 2'd2,
    CHECK_FINAL = 2'd3
  } check_t;

  // reset, asserted asynchronously and released on clk
  logic [1:0] reset_sync;
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) reset_sync <= '0;
    else reset_sync <= {reset_sync[0], 1'b1};
  wire reset_n = reset_sync[1];

  // comparator decision
  logic [1:0] cmp_sync;
  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) cmp_sync <= '0;
    else cmp_sync <= {cmp_sync[0], cmp_out};
  wire above = cmp_sync[1];

  // fb8 count
  logic [8:0] fb_count;
  nakar_fbcount counter (
    .fb8(fb8), .rst_n(rst_n), .clk(clk), .reset_n(reset_n), .count(fb_count)
  );

  // registers
  logic [7:0] bias_wait, band_settle, acquire_wait, trim_settle;
  logic signed [7:0] cs_offset;
  logic [4:0] cs_default;
  logic [3:0] lock_windows, loss_windows;
  logic [7:0] loss_tolerance;
  logic [4:0] override;
  logic [4:0] band_manual, cs_manual;
  logic [1:0] tsel_manual;
  logic [2:0] icp_manual;
  logic restart;

  logic [6:0] address;
  logic       write;
  logic [7:0] write_data, read_data;

  nakar_spi port (
    .clk(clk), .reset_n(reset_n), .sclk(sclk), .csn(csn), .mosi(mosi), .miso(miso),
    .address(address), .write(write), .write_data(write_data), .read_data(read_data)
  );

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      bias_wait <= BIAS_WAIT;
      band_settle <= 8'd4;
      acquire_wait <= 8'd25;
      trim_settle <= 8'd16;
      cs_offset <= '0;
      cs_default <= 5'd16;
      lock_windows <= 4'd2;
      loss_windows <= 4'd2;
      loss_tolerance <= 8'd2;
      override <= '0;
      band_manual <= 5'd16;
      cs_manual <= 5'd16;
      tsel_manual <= TAIL_I3;
      icp_manual <= 3'd3;
      restart <= 1'b0;
    end else begin
      restart <= 1'b0;
      if (write)
        case (address)
          7'h10: bias_wait <= write_data;
          7'h11: band_settle <= write_data;
          7'h12: acquire_wait <= write_data;
          7'h13: trim_settle <= write_data;
          7'h14: cs_offset <= write_data;
          7'h15: cs_default <= write_data[4:0];
          7'h16: {loss_windows, lock_windows} <= write_data;
          7'h17: loss_tolerance <= write_data;
          7'h20: override <= write_data[4:0];
          7'h21: band_manual <= write_data[4:0];
          7'h22: cs_manual <= write_data[4:0];
          7'h23: tsel_manual <= write_data[1:0];
          7'h24: icp_manual <= write_data[2:0];
          7'h25: restart <= write_data[0];
          default: ;
        endcase
    end

  // sequencer
  state_t state;
  check_t check;
  logic [9:0] timer;
  logic [7:0] window_timer;
  logic [8:0] count_start;
  logic [4:0] band_code, cs_code, cs_trimmed, trim_result;
  logic [1:0] tail, sel;
  logic hold_loop, sample, lock_flag;

  // band search
  logic [2:0] search_bit;
  logic [4:0] search_code;
  logic [8:0] fast_count, slow_count;
  logic fast_valid, extra_window;

  // window test and trim
  logic above_low;
  logic [1:0] steps, retries, restarts;
  logic [3:0] trim_step;
  logic [2:0] decisions;
  logic grow, seen_grow, seen_shrink, end_fail;

  // status
  logic fail_recentre, fail_sign, fail_retries, fail_restarts, lost_lock, trimmed;
  logic confirming;
  logic [7:0] last_count, relocks;
  logic [3:0] good_run, bad_run;
  logic signed [7:0] drift;

  wire timer_done = timer == '0;
  wire window_done = window_timer == 8'd255;
  wire [8:0] count = fb_count - count_start;
  wire fast = count > HALF_WINDOW;
  wire [8:0] count_error = fast ? count - HALF_WINDOW : HALF_WINDOW - count;
  wire count_good = count_error <= 9'd1;
  wire signed [9:0] count_offset = $signed({1'b0, count}) - $signed({1'b0, HALF_WINDOW});
  wire signed [9:0] drift_sum = count_offset + {{2{drift[7]}}, drift};
  wire signed [7:0] drift_next = drift_sum > 127 ? 8'sd127 : drift_sum < -127 ? -8'sd127 : drift_sum[7:0];
  wire [7:0] drift_size = drift_next < 0 ? -drift_next : drift_next;
  wire drift_outside = drift_size > loss_tolerance;
  wire manual = override != '0;
  wire [4:0] cs_last_good = trimmed ? cs_trimmed : cs_default;

  // nearer of the two bands around the target
  wire [4:0] search_final = fast ? band_code : search_code;
  wire [8:0] fast_final = fast ? count : fast_count;
  wire [8:0] slow_final = fast ? slow_count : count;
  wire nearer_fast = fast_final - HALF_WINDOW < HALF_WINDOW - slow_final;

  // trim arithmetic, saturating at both ends
  wire signed [6:0] step_signed = {3'b000, trim_step};
  wire signed [6:0] cs_stepped = $signed({2'b00, cs_code}) + (grow ? step_signed : -step_signed);
  wire [4:0] cs_next = cs_stepped < 0 ? 5'd0 : cs_stepped > 31 ? 5'd31 : cs_stepped[4:0];
  wire [4:0] cs_final = grow || cs_code == 5'd0 ? cs_code : cs_code - 5'd1;
  wire signed [8:0] cs_offset_sum = $signed({4'b0000, cs_final}) + cs_offset;
  wire [4:0] cs_with_offset = cs_offset_sum < 0 ? 5'd0 : cs_offset_sum > 31 ? 5'd31 : cs_offset_sum[4:0];
  wire seen_grow_now = seen_grow || grow;
  wire seen_shrink_now = seen_shrink || !grow;
  wire end_fail_now = end_fail || (cs_code == 5'd31 && grow) || (cs_code == 5'd0 && !grow);

  // a restart keeps twice the step reached, from 1 to 8
  wire [3:0] restart_step = trim_step[3:2] != '0 ? 4'd8 : trim_step[1] ? 4'd4 : trim_step[0] ? 4'd2 : 4'd1;

  // vctrl below 0.45 V needs a slower band, a higher code
  wire in_window = above_low && !above;
  wire step_up = !above_low;
  wire band_at_end = step_up ? band_code == 5'd31 : band_code == 5'd0;

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      state <= BIAS;
      check <= CHECK_CLOSE;
      timer <= {BIAS_WAIT, 2'b00};
      window_timer <= '0;
      count_start <= '0;
      band_code <= 5'd16;
      cs_code <= 5'd16;
      cs_trimmed <= 5'd16;
      trim_result <= '0;
      tail <= TAIL_I3;
      sel <= CMP_IDLE;
      hold_loop <= 1'b1;
      sample <= 1'b0;
      lock_flag <= 1'b0;
      search_bit <= 3'd4;
      search_code <= '0;
      fast_count <= '0;
      slow_count <= '0;
      fast_valid <= 1'b0;
      extra_window <= 1'b0;
      above_low <= 1'b0;
      steps <= '0;
      retries <= '0;
      restarts <= '0;
      trim_step <= 4'd8;
      decisions <= '0;
      grow <= 1'b0;
      seen_grow <= 1'b0;
      seen_shrink <= 1'b0;
      end_fail <= 1'b0;
      fail_recentre <= 1'b0;
      fail_sign <= 1'b0;
      fail_retries <= 1'b0;
      fail_restarts <= 1'b0;
      lost_lock <= 1'b0;
      trimmed <= 1'b0;
      confirming <= 1'b0;
      last_count <= '0;
      relocks <= '0;
      good_run <= '0;
      bad_run <= '0;
      drift <= '0;
    end else begin
      if (timer != '0) timer <= timer - 10'd1;
      window_timer <= window_timer + 8'd1;

      if (restart) begin
        state <= BIAS;
        timer <= {bias_wait, 2'b00};
        hold_loop <= 1'b1;
        sel <= CMP_IDLE;
        sample <= 1'b0;
        tail <= TAIL_I3;
        lock_flag <= 1'b0;
        lost_lock <= 1'b0;
        confirming <= 1'b0;
      end else begin
        // lock windows that run through the final re-centring
        if (confirming && window_done) begin
          last_count <= count[8] ? 8'd255 : count[7:0];
          count_start <= fb_count;
          if (count_good) begin
            if (good_run != 4'd15) good_run <= good_run + 4'd1;
          end else begin
            good_run <= '0;
          end
        end

        case (state)

          // regulator and bias start
          BIAS:
            if (timer_done) state <= SEARCH_START;

          // band search with vctrl held at mid window
          SEARCH_START: begin
            hold_loop <= 1'b1;
            sel <= CMP_IDLE;
            sample <= 1'b0;
            tail <= TAIL_I3;
            lock_flag <= 1'b0;
            confirming <= 1'b0;
            cs_code <= cs_last_good;
            fail_recentre <= 1'b0;
            fail_sign <= 1'b0;
            fail_retries <= 1'b0;
            fail_restarts <= 1'b0;
            search_bit <= 3'd4;
            search_code <= '0;
            band_code <= 5'd16;
            fast_valid <= 1'b0;
            extra_window <= 1'b0;
            timer <= {band_settle, 2'b00};
            state <= SEARCH_SETTLE;
          end

          SEARCH_SETTLE:
            if (timer_done) begin
              count_start <= fb_count;
              window_timer <= '0;
              state <= SEARCH_COUNT;
            end

          SEARCH_COUNT:
            if (window_done) begin
              last_count <= count[8] ? 8'd255 : count[7:0];
              timer <= {band_settle, 2'b00};
              state <= SEARCH_SETTLE;

              if (extra_window) begin
                band_code <= fast && !nearer_fast ? 5'd1 : 5'd0;
                timer <= {acquire_wait, 2'b00};
                hold_loop <= 1'b0;
                state <= ACQUIRE;
              end else begin
                if (fast) begin
                  search_code <= band_code;
                  fast_count <= count;
                  fast_valid <= 1'b1;
                end else begin
                  slow_count <= count;
                end

                if (search_bit != 3'd0) begin
                  search_bit <= search_bit - 3'd1;
                  band_code <= search_final | (5'd1 << (search_bit - 3'd1));
                end else if (search_final == 5'd31) begin
                  band_code <= 5'd31;
                  timer <= {acquire_wait, 2'b00};
                  hold_loop <= 1'b0;
                  state <= ACQUIRE;
                end else if (!fast && !fast_valid) begin
                  // band 0 was never counted
                  band_code <= 5'd0;
                  extra_window <= 1'b1;
                end else begin
                  band_code <= nearer_fast ? search_final : search_final + 5'd1;
                  timer <= {acquire_wait, 2'b00};
                  hold_loop <= 1'b0;
                  state <= ACQUIRE;
                end
              end
            end

          // loop closed
          ACQUIRE:
            if (timer_done) begin
              check <= CHECK_CLOSE;
              state <= WINDOW_START;
            end

          // window test, stepping the band toward mid window
          WINDOW_START: begin
            steps <= '0;
            sel <= CMP_LOW;
            timer <= DECISION;
            state <= WINDOW_LOW;
          end

          WINDOW_LOW:
            if (timer_done) begin
              above_low <= above;
              sel <= CMP_HIGH;
              timer <= DECISION;
              state <= WINDOW_HIGH;
            end

          WINDOW_HIGH:
            if (timer_done) begin
              sel <= CMP_IDLE;
              if (in_window) begin
                case (check)
                  CHECK_CLOSE: state <= TRIM_ENTER;
                  CHECK_TRIM: begin
                    sel <= CMP_TRIM;
                    sample <= 1'b1;
                    timer <= SAMPLE;
                    state <= TRIM_SAMPLE;
                  end
                  CHECK_PAIR: begin
                    decisions <= decisions + 3'd1;
                    seen_grow <= seen_grow_now;
                    seen_shrink <= seen_shrink_now;
                    end_fail <= end_fail_now;
                    if (trim_step != '0) begin
                      cs_code <= cs_next;
                      trim_step <= trim_step >> 1;
                      tail <= TAIL_I1;
                      timer <= {trim_settle, 2'b00};
                      state <= TRIM_RETURN;
                    end else if (seen_grow_now && seen_shrink_now && !end_fail_now) begin
                      trim_result <= cs_final;
                      cs_code <= cs_with_offset;
                      cs_trimmed <= cs_with_offset;
                      trimmed <= 1'b1;
                      state <= TRIM_LEAVE;
                    end else begin
                      fail_sign <= 1'b1;
                      state <= TRIM_ABORT;
                    end
                  end
                  default: state <= LOCK_START;
                endcase
              end else if (check == CHECK_PAIR && retries == 2'd3) begin
                fail_retries <= 1'b1;
                state <= TRIM_ABORT;
              end else if (check != CHECK_PAIR && (steps == 2'd3 || band_at_end)) begin
                fail_recentre <= 1'b1;
                if (check == CHECK_TRIM) state <= TRIM_ABORT;
                else state <= LOCK_START;
              end else begin
                // a discarded reading steps the band too, back at I1, because vctrl at I1 may sit just
                // inside the threshold that the I2 state crosses and would be found inside again
                if (!band_at_end) band_code <= step_up ? band_code + 5'd1 : band_code - 5'd1;
                timer <= {acquire_wait, 2'b00};
                if (check == CHECK_PAIR) begin
                  retries <= retries + 2'd1;
                  tail <= TAIL_I1;
                  state <= TRIM_RETURN;
                end else begin
                  steps <= steps + 2'd1;
                  state <= WINDOW_STEP;
                end

                // the trim's zero follows vctrl, so a band step reopens the search around the present code
                if ((check == CHECK_TRIM || check == CHECK_PAIR) && decisions != '0 && !band_at_end) begin
                  if (restarts == 2'd2) begin
                    fail_restarts <= 1'b1;
                    state <= TRIM_ABORT;
                  end else begin
                    restarts <= restarts + 2'd1;
                    trim_step <= restart_step;
                    decisions <= '0;
                    seen_grow <= 1'b0;
                    seen_shrink <= 1'b0;
                    end_fail <= 1'b0;
                  end
                end
              end
            end

          // after a band step the lock windows begin again once the loop has acquired
          WINDOW_STEP:
            if (timer_done) begin
              sel <= CMP_LOW;
              timer <= DECISION;
              state <= WINDOW_LOW;
              if (check == CHECK_FINAL) begin
                count_start <= fb_count;
                window_timer <= '0;
                good_run <= '0;
              end
            end

          // tail trim
          TRIM_ENTER: begin
            tail <= TAIL_I1;
            cs_code <= 5'd16;
            trim_step <= 4'd8;
            decisions <= '0;
            retries <= '0;
            restarts <= '0;
            seen_grow <= 1'b0;
            seen_shrink <= 1'b0;
            end_fail <= 1'b0;
            timer <= {trim_settle, 2'b00};
            state <= TRIM_RETURN;
          end

          TRIM_RETURN:
            if (timer_done) begin
              check <= CHECK_TRIM;
              state <= WINDOW_START;
            end

          TRIM_SAMPLE:
            if (timer_done) begin
              sample <= 1'b0;
              state <= TRIM_STEP;
            end

          TRIM_STEP: begin
            tail <= TAIL_I2;
            timer <= {trim_settle, 2'b00};
            state <= TRIM_SETTLE;
          end

          // vctrl rose at I2, so f(I2) < f(I1) and C_S must grow
          TRIM_SETTLE:
            if (timer_done) begin
              grow <= above;
              check <= CHECK_PAIR;
              state <= WINDOW_START;
            end

          TRIM_ABORT: begin
            cs_code <= cs_last_good;
            state <= TRIM_LEAVE;
          end

          // the lock windows start with the final tail and code
          TRIM_LEAVE: begin
            tail <= TAIL_I3;
            timer <= {acquire_wait, 2'b00};
            count_start <= fb_count;
            window_timer <= '0;
            good_run <= '0;
            confirming <= 1'b1;
            state <= TRIM_EXIT;
          end

          TRIM_EXIT:
            if (timer_done) begin
              check <= CHECK_FINAL;
              state <= WINDOW_START;
            end

          // lock detection from the fb8 count, comparator idle
          LOCK_START: begin
            sel <= CMP_IDLE;
            bad_run <= '0;
            drift <= '0;
            confirming <= 1'b0;
            if (!confirming) begin
              good_run <= '0;
              count_start <= fb_count;
              window_timer <= '0;
            end
            state <= LOCK_WAIT;
          end

          // windows run back to back, so the summed count error stays within a count in lock and
          // grows with any average frequency error. Loss is M windows in a row with that sum outside
          // the tolerance. Manual codes break lock, so they only send the detector back to its wait.
          LOCK_WAIT, LOCKED:
            if (window_done) begin
              last_count <= count[8] ? 8'd255 : count[7:0];
              count_start <= fb_count;
              drift <= drift_next;

              if (count_good) begin
                if (good_run != 4'd15) good_run <= good_run + 4'd1;
              end else begin
                good_run <= '0;
              end

              if (drift_outside) begin
                if (bad_run != 4'd15) bad_run <= bad_run + 4'd1;
              end else begin
                bad_run <= '0;
              end

              if (count_good && good_run + 4'd1 >= lock_windows && state == LOCK_WAIT) begin
                lock_flag <= 1'b1;
                drift <= '0;
                bad_run <= '0;
                state <= LOCKED;
              end else if (drift_outside && bad_run + 4'd1 >= loss_windows) begin
                lock_flag <= 1'b0;
                if (manual) begin
                  drift <= '0;
                  bad_run <= '0;
                  state <= LOCK_WAIT;
                end else begin
                  if (state == LOCKED) begin
                    lost_lock <= 1'b1;
                    if (relocks != 8'd255) relocks <= relocks + 8'd1;
                  end
                  state <= SEARCH_START;
                end
              end
            end

          default: state <= SEARCH_START;
        endcase
      end
    end

  // outputs
  logic [3:0] precharge;
  wire [4:0] band_out = override[0] ? band_manual : band_code;
  wire [4:0] cs_out = override[1] ? cs_manual : cs_code;
  wire [1:0] tsel_out = override[2] ? tsel_manual : tail;
  wire [2:0] icp_out = override[3] ? icp_manual : ICP_TABLE[3 * band_out +: 3];
  wire open_loop = override[4] || hold_loop;

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      band <= 5'd16;
      cs <= 5'd16;
      tsel <= TAIL_I3;
      icp <= ICP_TABLE[48 +: 3];
      hold <= 1'b1;
      pfd_en <= 1'b0;
      cmp_sel <= CMP_IDLE;
      cmp_sample <= 1'b0;
      lock <= 1'b0;
      cal_fail <= 1'b0;
      tail_pre <= 1'b1;
      gate_pre <= 1'b1;
      precharge <= '0;
    end else begin
      band <= band_out;
      cs <= cs_out;
      tsel <= tsel_out;
      icp <= icp_out;
      hold <= open_loop;
      pfd_en <= !open_loop;
      cmp_sel <= sel;
      cmp_sample <= sample;
      lock <= lock_flag;
      cal_fail <= fail_recentre || fail_sign || fail_retries || fail_restarts;

      // precharge the tail reference after every change of the tail setting
      if (tsel_out != tsel) precharge <= PRECHARGE;
      else if (precharge != '0) precharge <= precharge - 4'd1;
      tail_pre <= state == BIAS || tsel_out != tsel || precharge > 4'd1;

      // the varactor gate filters settle over microseconds, so a pulse after a tail change would
      // move the gates between the trim's two samples
      gate_pre <= state == BIAS;
    end

  // register read
  always_comb
    case (address)
      7'h00: read_data = {3'b000, state};
      7'h01: read_data = {trimmed, lost_lock, fail_restarts, fail_retries, fail_sign, fail_recentre, cal_fail, lock};
      7'h02: read_data = {3'b000, band_code};
      7'h03: read_data = {3'b000, cs_code};
      7'h04: read_data = {3'b000, trim_result};
      7'h05: read_data = {2'b00, restarts, 2'b00, retries};
      7'h06: read_data = last_count;
      7'h07: read_data = relocks;
      7'h10: read_data = bias_wait;
      7'h11: read_data = band_settle;
      7'h12: read_data = acquire_wait;
      7'h13: read_data = trim_settle;
      7'h14: read_data = cs_offset;
      7'h15: read_data = {3'b000, cs_default};
      7'h16: read_data = {loss_windows, lock_windows};
      7'h17: read_data = loss_tolerance;
      7'h20: read_data = {3'b000, override};
      7'h21: read_data = {3'b000, band_manual};
      7'h22: read_data = {3'b000, cs_manual};
      7'h23: read_data = {6'b000000, tsel_manual};
      7'h24: read_data = {5'b00000, icp_manual};
      default: read_data = '0;
    endcase

endmodule
