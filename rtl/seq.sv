// Start-up sequencer: bias, DLL, band search, PLL lock, trim.
module seq
  import ribspur_pkg::*;
(
  input  logic        clk,            // reference
  input  logic        rst_n,
  input  logic        enable,
  input  logic        relock,
  input  logic        clear,
  input  logic [1:0]  fine,
  input  logic        done,
  input  logic [13:0] count,
  input  logic [9:0]  elapsed,
  input  logic        timeout,
  input  logic        late,
  input  logic        sign,
  input  logic        lost_event,
  output state_t      state,
  output logic        en,
  output logic        dll_rst,
  output logic        div_rstb,
  output logic        fb_enable,
  output logic        force_vc,
  output logic        pump_en,
  output logic        release_pfd,
  output logic [1:0]  offset,
  output logic [3:0]  band,
  output logic [1:0]  retries,
  output logic [4:0]  trim1,
  output logic [4:0]  trim2,
  output logic [4:0]  trim3,
  output logic [4:0]  trim4,
  output logic [1:0]  mon_sel,
  output logic        mon_rst,
  output logic        mon_swap,
  output logic        mon_strobe,
  output logic        count_run,
  output logic [8:0]  count_window,
  output logic        lock_arm,
  output logic        trim_rail,
  output logic        fb_timeout
);
  localparam int DRIFT_WINDOWS = DRIFT_CYCLES / LOCK_WINDOW_CYCLES;
  localparam int HOLD_CYCLES = RELEASE_CYCLES + 2;
  localparam int SIGN_WAIT_CYCLES = 3;
  localparam logic [4:0] TRIM_MID = 5'd16;

  typedef enum logic [3:0] {
    B_SETTLE, B_COUNT,
    P_HOLD, P_WAIT, P_RUN, P_RETRY,
    T_SETTLE, T_INTEGRATE, T_STROBE, T_SIGN,
    IDLE
  } step_t;

  step_t step;
  logic [15:0] timer;

  // band search
  logic [1:0] bit_index;
  logic probe_zero;
  logic after_pump;             // force raised on a filter that the pump had moved

  // lock wait
  logic signed [15:0] cum, base;
  logic signed [15:0] cum_history [DRIFT_WINDOWS];
  logic [2:0] windows;
  logic [2:0] good;
  logic late_seen, late_all;
  logic [15:0] pll_timer;
  logic [1:0] pairings;
  logic lost_seen;

  // trim
  logic [1:0] trim_phase;       // 0: PFD 1 on pair 2, 1: PFD 3 on pair 3, 2: PFD 4 on pair 4
  logic [2:0] trim_bit;

  // WINDOW ARITHMETIC
  wire signed [15:0] deviation = $signed({2'b00, count}) - $signed({4'b0000, elapsed, 2'b00});
  wire signed [15:0] cum_next = cum + deviation;

  function automatic logic [15:0] magnitude(input logic signed [15:0] value);
    return value < 0 ? 16'(-value) : 16'(value);
  endfunction

  function automatic logic [4:0] pick_trim(input logic [1:0] phase, input logic [4:0] t1, t3, t4);
    case (phase)
      2'd0:    return t1;
      2'd1:    return t3;
      default: return t4;
    endcase
  endfunction

  wire [4:0] trial_code = pick_trim(trim_phase, trim1, trim3, trim4);
  wire keep_trim_bit = (trim_phase == 2'd0) ? sign : !sign;
  wire [4:0] decided_code = keep_trim_bit ? trial_code : trial_code & ~(5'd1 << trim_bit);

  wire [4:0] next_code = (trim_bit != 3'd0) ? decided_code | (5'd1 << (trim_bit - 1'b1)) : decided_code;

  // band kept by the probe that just ended
  wire [3:0] band_kept = (deviation < 0) ? band : band & ~(4'd1 << bit_index);

  // lock wait, at the end of each window
  wire drift_hit = done && windows >= 3'(DRIFT_WINDOWS - 1) &&
                   magnitude(cum_next - cum_history[DRIFT_WINDOWS-1]) >= 16'(DRIFT_COUNTS);
  wire late_holding = done && late_all && late && magnitude(deviation) <= 16'd1;
  wire window_good = done && !late_seen && !late && magnitude(cum_next - base) <= 16'd1;
  wire timed_out = pll_timer >= 16'(PLL_TIMEOUT_CYCLES - 1);
  // A PFD a cycle away holds `late` from the first windows; later, a held `late` is a band
  // that cannot reach the target, which re-releasing would only prolong.
  wire pairing_fault = !drift_hit && late_holding && windows < 3'(DRIFT_WINDOWS - 1) &&
                       pairings != 2'(PAIRING_RETRIES);
  wire step_band = !pairing_fault && (drift_hit || late_holding || timed_out);
  // the band moves the way the count drifted lately; with no drift it stays and the wait restarts
  wire signed [15:0] recent = (done ? cum_next : cum) - cum_history[DRIFT_WINDOWS-1];
  wire step_down = recent > 0;
  wire step_up = recent < 0;

  assign trim2 = TRIM_MID;
  assign lock_arm = (state == S_LOCKED);

  // the loop stopped and the sequence at its start: on reset, and while enable is low
  task automatic stop();
    state       <= S_RESET;
    step        <= IDLE;
    en          <= 1'b0;
    dll_rst     <= 1'b1;
    div_rstb    <= 1'b0;
    fb_enable   <= 1'b0;
    force_vc    <= 1'b1;
    pump_en     <= 1'b0;
    release_pfd <= 1'b0;
    count_run   <= 1'b0;
    mon_rst     <= 1'b1;
    mon_swap    <= 1'b0;
    mon_strobe  <= 1'b0;
    band        <= '0;
    retries     <= '0;
    trim1       <= TRIM_MID;
    trim3       <= TRIM_MID;
    trim4       <= TRIM_MID;
    lost_seen   <= 1'b0;
    after_pump  <= 1'b0;
  endtask

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      stop();
      timer        <= '0;
      offset       <= 2'd2;
      mon_sel      <= 2'd1;
      count_window <= 9'(BAND_WINDOW_CYCLES);
      trim_rail    <= 1'b0;
      fb_timeout   <= 1'b0;
      bit_index    <= '0;
      probe_zero   <= 1'b0;
      cum          <= '0;
      for (int k = 0; k < DRIFT_WINDOWS; k++) cum_history[k] <= '0;
      base         <= '0;
      windows      <= '0;
      good         <= '0;
      late_seen    <= 1'b0;
      late_all     <= 1'b1;
      pll_timer    <= '0;
      pairings     <= '0;
      trim_phase   <= '0;
      trim_bit     <= '0;
    end else begin
      timer <= timer + 1'b1;
      if (clear) begin
        trim_rail  <= 1'b0;
        fb_timeout <= 1'b0;
      end
      if (timeout) fb_timeout <= 1'b1;

      if (!enable)
        stop();
      else
        case (state)
          // RESET, BIAS AND DLL
          S_RESET: begin
            state      <= S_BIAS;
            en         <= 1'b1;
            timer      <= '0;
            trim_rail  <= 1'b0;
            fb_timeout <= 1'b0;
          end

          S_BIAS:
            if (timer >= 16'(BIAS_CYCLES - 1)) begin
              // dll_rst falls just after a reference edge, so the DLL detector sees the
              // right edge first
              state     <= S_DLL;
              dll_rst   <= 1'b0;
              div_rstb  <= 1'b1;
              fb_enable <= 1'b1;
              timer     <= '0;
            end

          S_DLL:
            if (timer >= 16'(DLL_CYCLES - 1)) begin
              state      <= S_BAND;
              step       <= B_SETTLE;
              timer      <= '0;
              bit_index  <= 2'(BAND_BITS - 1);
              band       <= 4'b1000;
              probe_zero <= 1'b0;
              retries    <= '0;
              pairings   <= '0;
            end

          // BAND SEARCH
          // vctrl is held at vsearch; the search keeps each trial bit whose band counts
          // fewer quarter cycles than the reference in the same window.
          S_BAND:
            if (timeout) begin
              state     <= S_BAND_FAIL;
              count_run <= 1'b0;
            end else
              case (step)
                // A relock's first probe waits for the forced filter to come back from where
                // the pump left it; later probes only wait for the band switches.
                B_SETTLE:
                  if (timer >= (after_pump ? 16'(FORCE_SETTLE_CYCLES - 1) : 16'(BAND_SETTLE_CYCLES - 1))) begin
                    after_pump   <= 1'b0;
                    count_run    <= 1'b1;
                    count_window <= (bit_index == 2'd0 || probe_zero) ? 9'(BAND_LAST_WINDOW_CYCLES)
                                                                      : 9'(BAND_WINDOW_CYCLES);
                    step         <= B_COUNT;
                  end

                B_COUNT:
                  if (done) begin
                    count_run <= 1'b0;
                    timer     <= '0;
                    if (probe_zero) begin
                      if (deviation < 0) begin
                        state <= S_PLL;
                        step  <= P_HOLD;
                      end else
                        state <= S_BAND_FAIL;
                    end else begin
                      if (bit_index != 2'd0) begin
                        band      <= band_kept | (4'd1 << (bit_index - 1'b1));
                        bit_index <= bit_index - 1'b1;
                        step      <= B_SETTLE;
                      end else if (band_kept == 4'd0) begin
                        // band 0 is the only one not probed yet
                        band       <= 4'd0;
                        probe_zero <= 1'b1;
                        step       <= B_SETTLE;
                      end else if (band_kept == 4'd15 && -deviation > $signed(16'(BAND_REACH_COUNTS))) begin
                        state <= S_BAND_FAIL;
                      end else begin
                        band  <= band_kept;
                        state <= S_PLL;
                        step  <= P_HOLD;
                      end
                    end
                  end

                default: ;
              endcase

          // PLL
          S_PLL:
            if (timeout) begin
              state       <= S_PLL_FAIL;
              pump_en     <= 1'b0;
              release_pfd <= 1'b0;
              force_vc    <= 1'b1;
              count_run   <= 1'b0;
            end else
              case (step)
                // PFDs in reset long enough for every release stage to clear
                P_HOLD: begin
                  pump_en     <= 1'b0;
                  release_pfd <= 1'b0;
                  count_run   <= 1'b0;
                  if (timer >= 16'(HOLD_CYCLES - 1)) begin
                    offset      <= release_offset(fine);
                    release_pfd <= 1'b1;
                    pump_en     <= 1'b1;
                    force_vc    <= 1'b0;
                    timer       <= '0;
                    pll_timer   <= '0;
                    step        <= P_WAIT;
                  end
                end

                // the first window opens once the pull-in has settled
                P_WAIT: begin
                  pll_timer <= pll_timer + 1'b1;
                  if (timer >= 16'(RELEASE_CYCLES + PULL_IN_CYCLES - 1)) begin
                    count_run    <= 1'b1;
                    count_window <= 9'(LOCK_WINDOW_CYCLES);
                    cum          <= '0;
                    for (int k = 0; k < DRIFT_WINDOWS; k++) cum_history[k] <= '0;
                    base         <= '0;
                    windows      <= '0;
                    good         <= '0;
                    late_seen    <= 1'b0;
                    late_all     <= 1'b1;
                    step         <= P_RUN;
                  end
                end

                P_RUN: begin
                  pll_timer <= pll_timer + 1'b1;
                  late_seen <= late_seen | late;
                  late_all  <= late_all & late;

                  if (done) begin
                    cum            <= cum_next;
                    cum_history[0] <= cum_next;
                    for (int k = 1; k < DRIFT_WINDOWS; k++) cum_history[k] <= cum_history[k-1];
                    late_seen <= late;
                    late_all  <= late;
                    if (windows != '1) windows <= windows + 1'b1;
                    if (window_good) begin
                      good <= good + 1'b1;
                    end else begin
                      good <= '0;
                      base <= cum_next;
                    end
                  end

                  if (pairing_fault) begin
                    // one PFD a cycle away: reset all four and release them again
                    pairings    <= pairings + 1'b1;
                    pump_en     <= 1'b0;
                    release_pfd <= 1'b0;
                    count_run   <= 1'b0;
                    timer       <= '0;
                    step        <= P_HOLD;
                  end else if (step_band) begin
                    if (retries == 2'(BAND_RETRIES) || (step_down && band == 4'd0) || (step_up && band == 4'd15)) begin
                      state       <= S_PLL_FAIL;
                      pump_en     <= 1'b0;
                      release_pfd <= 1'b0;
                      force_vc    <= 1'b1;
                      count_run   <= 1'b0;
                    end else begin
                      band        <= step_down ? band - 1'b1 : step_up ? band + 1'b1 : band;
                      retries     <= retries + 1'b1;
                      pump_en     <= 1'b0;
                      release_pfd <= 1'b0;
                      force_vc    <= 1'b1;
                      count_run   <= 1'b0;
                      timer       <= '0;
                      step        <= P_RETRY;
                    end
                  end else if (window_good && good == 3'(LOCK_WINDOWS - 1)) begin
                    state      <= S_TRIM;
                    step       <= T_SETTLE;
                    count_run  <= 1'b0;
                    timer      <= '0;
                    trim_phase <= 2'd0;
                    trim_bit   <= 3'(TRIM_BITS - 1);
                    trim1      <= TRIM_MID;
                    trim3      <= TRIM_MID;
                    trim4      <= TRIM_MID;
                    mon_sel    <= 2'd1;
                    mon_rst    <= 1'b1;
                  end
                end

                // back to vsearch in the new band before the next release
                P_RETRY:
                  if (timer >= 16'(FORCE_SETTLE_CYCLES - 1)) begin
                    timer <= '0;
                    step  <= P_HOLD;
                  end

                default: ;
              endcase

          // TRIM
          // Phase 2 is the anchor; 1 against 2, 3 against 2, 4 against 3, one bit a pass.
          S_TRIM:
            case (step)
              T_SETTLE: begin
                mon_rst <= 1'b1;
                if (timer >= 16'(TRIM_SETTLE_CYCLES - 1)) begin
                  mon_rst  <= 1'b0;
                  mon_swap <= 1'b0;
                  timer    <= '0;
                  step     <= T_INTEGRATE;
                end
              end

              // equal cycles in each chopper state
              T_INTEGRATE: begin
                if (timer == 16'(TRIM_INTEGRATE_CYCLES / 2 - 1)) mon_swap <= 1'b1;
                if (timer >= 16'(TRIM_INTEGRATE_CYCLES - 1)) begin
                  mon_strobe <= 1'b1;
                  timer      <= '0;
                  step       <= T_STROBE;
                end
              end

              T_STROBE: begin
                mon_strobe <= 1'b0;
                mon_swap   <= 1'b0;
                mon_rst    <= 1'b1;
                timer      <= '0;
                step       <= T_SIGN;
              end

              T_SIGN:
                if (timer >= 16'(SIGN_WAIT_CYCLES - 1)) begin
                  timer <= '0;
                  case (trim_phase)
                    2'd0:    trim1 <= next_code;
                    2'd1:    trim3 <= next_code;
                    default: trim4 <= next_code;
                  endcase
                  if (trim_bit != 3'd0) begin
                    trim_bit <= trim_bit - 1'b1;
                    step     <= T_SETTLE;
                  end else begin
                    if (decided_code == 5'd0 || decided_code == 5'd31) trim_rail <= 1'b1;
                    trim_bit <= 3'(TRIM_BITS - 1);
                    if (trim_phase == 2'd2) begin
                      state        <= S_LOCKED;
                      step         <= IDLE;
                      lost_seen    <= 1'b0;
                      count_run    <= 1'b1;
                      count_window <= 9'(LOCK_WINDOW_CYCLES);
                    end else begin
                      trim_phase <= trim_phase + 1'b1;
                      mon_sel    <= mon_sel + 1'b1;
                      step       <= T_SETTLE;
                    end
                  end
                end

              default: ;
            endcase

          // LOCKED
          // A loss while relock is clear is kept, so that setting relock later acts on it.
          S_LOCKED: begin
            if (lost_event) lost_seen <= 1'b1;
            if ((lost_event || lost_seen) && relock) begin
              state       <= S_BAND;
              step        <= B_SETTLE;
              timer       <= '0;
              pump_en     <= 1'b0;
              release_pfd <= 1'b0;
              force_vc    <= 1'b1;
              count_run   <= 1'b0;
              retries     <= '0;
              pairings    <= '0;
              bit_index   <= 2'(BAND_BITS - 1);
              band        <= 4'b1000;
              probe_zero  <= 1'b0;
              lost_seen   <= 1'b0;
              after_pump  <= 1'b1;
            end
          end

          // FAILURES wait for enable to fall
          default: begin
            pump_en     <= 1'b0;
            release_pfd <= 1'b0;
            force_vc    <= 1'b1;
            count_run   <= 1'b0;
          end
        endcase
    end
endmodule
