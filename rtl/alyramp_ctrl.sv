module alyramp_ctrl (
  input  logic       clk_ref, rst_n,
  input  logic       fb, phi, up, dn, vlow, vhigh,
  output logic       en, cal, sel5, sel6, gate_en, lock,
  output logic [3:0] band,
  input  logic [1:0] reg_addr,
  input  logic [7:0] reg_wdata,
  input  logic       reg_write,
  output logic [7:0] reg_rdata);

  localparam logic [9:0] START_CYCLES  = 10'd32;
  localparam logic [9:0] SETTLE_CYCLES = 10'd8;
  localparam logic [9:0] COUNT_CYCLES  = 10'd32;
  localparam logic [9:0] READ_TIMEOUT  = 10'd16;
  localparam logic [9:0] CLOSE_CYCLES  = 10'd2;
  localparam logic [9:0] EN_LOW_CYCLES = 10'd2;
  localparam logic [9:0] LOCK_TIMEOUT  = 10'd1023;
  localparam logic [5:0] COUNT_KEEP    = 6'd32;
  localparam logic [4:0] TRACK_CYCLES  = 5'd16;
  localparam logic [4:0] STALL_CYCLES  = 5'd16;
  localparam logic [4:0] FB_LIVE       = 5'd3;
  localparam logic [7:0] LOCK_MIN      = 8'd16;
  localparam logic [7:0] LOCK_MAX      = 8'd128;
  localparam logic [7:0] LOCK_DEFAULT  = 8'd32;

  typedef enum logic [3:0] {
    OFF, CLOSE, START, SETTLE, COUNT, READ, FINAL, PULL, LOCKED, FAILED
  } state_t;

  // reset release, one synchroniser a clock
  logic [1:0] ref_reset_sync, fb_reset_sync, phi_reset_sync, phi_fall_reset_sync;
  logic       rst_ref_n, rst_fb_n, rst_phi_n, rst_phi_fall_n;

  always_ff @(posedge clk_ref or negedge rst_n)
    if (!rst_n) ref_reset_sync <= '0;
    else        ref_reset_sync <= {ref_reset_sync[0], 1'b1};

  always_ff @(posedge fb or negedge rst_n)
    if (!rst_n) fb_reset_sync <= '0;
    else        fb_reset_sync <= {fb_reset_sync[0], 1'b1};

  always_ff @(posedge phi or negedge rst_n)
    if (!rst_n) phi_reset_sync <= '0;
    else        phi_reset_sync <= {phi_reset_sync[0], 1'b1};

  always_ff @(negedge phi or negedge rst_n)
    if (!rst_n) phi_fall_reset_sync <= '0;
    else        phi_fall_reset_sync <= {phi_fall_reset_sync[0], 1'b1};

  assign rst_ref_n = ref_reset_sync[1];
  assign rst_fb_n  = fb_reset_sync[1];
  assign rst_phi_n = phi_reset_sync[1];
  assign rst_phi_fall_n = phi_fall_reset_sync[1];

  // fb edge counter
  // the count saturates, because fb reaches up to 160 MHz in the first search step at the fast
  // corner, where a wrapped count could read 32 or less and keep that bit. clk_ref reads it only
  // after the window closes and the fb side has acknowledged, so the bus is static when sampled.
  logic       count_run;
  logic [1:0] run_sync;
  logic       run_last;
  logic [5:0] fb_count;

  always_ff @(posedge fb or negedge rst_fb_n)
    if (!rst_fb_n) begin
      run_sync <= '0;
      run_last <= 1'b0;
      fb_count <= '0;
    end else begin
      run_sync <= {run_sync[0], count_run};
      run_last <= run_sync[1];
      if (run_sync[1] && !run_last)
        fb_count <= 6'd1;
      else if (run_sync[1] && fb_count != 6'd63)
        fb_count <= fb_count + 6'd1;
    end

  // fb activity, a gray count of fb edges
  // two bits alias only at fb = 200 MHz, above the fastest divided clock, where a single toggle
  // sampled at 50 MHz would look still at fb = 100 MHz.
  logic [1:0] fb_gray;

  always_ff @(posedge fb or negedge rst_fb_n)
    if (!rst_fb_n) fb_gray <= '0;
    else           fb_gray <= {fb_gray[0], !fb_gray[1]};

  // oscillator activity, a gray count of phi edges
  // a twisted ring of four flops counts to eight and keeps the phi side one inverter deep
  logic [3:0] phi_gray;

  always_ff @(posedge phi or negedge rst_phi_n)
    if (!rst_phi_n) phi_gray <= '0;
    else            phi_gray <= {phi_gray[2:0], !phi_gray[3]};

  // reference watchdog on fb
  // the reference toggle changes on the falling edge of clk_ref, half a period away from the fb
  // edge that samples it in lock
  logic       ref_toggle;
  logic [2:0] ref_toggle_sync;
  logic [2:0] ref_quiet;
  logic       ref_stopped;
  logic       stop_ack;
  logic [1:0] stop_ack_sync;
  logic       ref_seen;

  always_ff @(negedge clk_ref or negedge rst_ref_n)
    if (!rst_ref_n) ref_toggle <= 1'b0;
    else            ref_toggle <= !ref_toggle;

  assign ref_seen = ref_toggle_sync[2] != ref_toggle_sync[1];

  always_ff @(posedge fb or negedge rst_fb_n)
    if (!rst_fb_n) begin
      ref_toggle_sync <= '0;
      ref_quiet       <= '0;
      ref_stopped     <= 1'b0;
      stop_ack_sync   <= '0;
    end else begin
      ref_toggle_sync <= {ref_toggle_sync[1:0], ref_toggle};
      stop_ack_sync   <= {stop_ack_sync[0], stop_ack};
      if (ref_seen)
        ref_quiet <= '0;
      else if (ref_quiet != 3'd4)
        ref_quiet <= ref_quiet + 3'd1;
      if (!ref_seen && ref_quiet == 3'd3)
        ref_stopped <= 1'b1;
      else if (stop_ack_sync[1])
        ref_stopped <= 1'b0;
    end

  // error pulse samples on both edges of phi
  // up and dn each pass two flops of their own before they are combined, and every path in this
  // domain is one gate deep, because phi is timed at 620 MHz. The combined samples hold the quiet
  // level, so that a nor feeds their flops; they clear to a pulse, which makes no first or second
  // sample as quiet samples shift in. A pulse spans three or more edges exactly when two samples in
  // a row on one edge are high, and two edges when one sample on each edge is high. The first and
  // the second high sample of a pulse each flip a toggle that clk_ref reads through two flops.
  logic [1:0] rise_up, rise_dn, fall_up, fall_dn;
  logic [2:0] rise_quiet, fall_quiet;
  logic       rise_first, rise_second, fall_first, fall_second;
  logic       rise_once, rise_twice, fall_once, fall_twice;

  always_ff @(posedge phi or negedge rst_phi_n)
    if (!rst_phi_n) begin
      rise_up      <= '0;
      rise_dn      <= '0;
      rise_quiet   <= '0;
      rise_first   <= 1'b0;
      rise_second  <= 1'b0;
      rise_once    <= 1'b0;
      rise_twice   <= 1'b0;
    end else begin
      rise_up      <= {rise_up[0], up};
      rise_dn      <= {rise_dn[0], dn};
      rise_quiet   <= {rise_quiet[1:0], !(rise_up[1] || rise_dn[1])};
      rise_first   <= !rise_quiet[0] && rise_quiet[1];
      rise_second  <= !rise_quiet[0] && !rise_quiet[1] && rise_quiet[2];
      rise_once    <= rise_once ^ rise_first;
      rise_twice   <= rise_twice ^ rise_second;
    end

  always_ff @(negedge phi or negedge rst_phi_fall_n)
    if (!rst_phi_fall_n) begin
      fall_up      <= '0;
      fall_dn      <= '0;
      fall_quiet   <= '0;
      fall_first   <= 1'b0;
      fall_second  <= 1'b0;
      fall_once    <= 1'b0;
      fall_twice   <= 1'b0;
    end else begin
      fall_up      <= {fall_up[0], up};
      fall_dn      <= {fall_dn[0], dn};
      fall_quiet   <= {fall_quiet[1:0], !(fall_up[1] || fall_dn[1])};
      fall_first   <= !fall_quiet[0] && fall_quiet[1];
      fall_second  <= !fall_quiet[0] && !fall_quiet[1] && fall_quiet[2];
      fall_once    <= fall_once ^ fall_first;
      fall_twice   <= fall_twice ^ fall_second;
    end

  // clk_ref side of the crossings
  logic       rise_once_sync0, rise_once_sync1, rise_once_last;
  logic       rise_twice_sync0, rise_twice_sync1, rise_twice_last;
  logic       fall_once_sync0, fall_once_sync1, fall_once_last;
  logic       fall_twice_sync0, fall_twice_sync1, fall_twice_last;
  logic       rise_seen, fall_seen, rise_seen_last, fall_seen_last;
  logic       wide_pulse, very_wide_pulse;
  logic [1:0] run_ack_sync;
  logic [2:0] stopped_sync;
  logic [1:0] vlow_sync, vhigh_sync;
  logic [1:0] fb_gray_sync0, fb_gray_sync1, fb_gray_last;
  logic [4:0] fb_quiet;
  logic [3:0] phi_gray_sync0, phi_gray_sync1;
  logic       watchdog_event, outside_window, fb_live, phi_live, oscillator_stopped;

  always_ff @(posedge clk_ref or negedge rst_ref_n)
    if (!rst_ref_n) begin
      rise_once_sync0  <= 1'b0;
      rise_once_sync1  <= 1'b0;
      rise_once_last   <= 1'b0;
      rise_twice_sync0 <= 1'b0;
      rise_twice_sync1 <= 1'b0;
      rise_twice_last  <= 1'b0;
      fall_once_sync0  <= 1'b0;
      fall_once_sync1  <= 1'b0;
      fall_once_last   <= 1'b0;
      fall_twice_sync0 <= 1'b0;
      fall_twice_sync1 <= 1'b0;
      fall_twice_last  <= 1'b0;
      rise_seen_last   <= 1'b0;
      fall_seen_last   <= 1'b0;
      run_ack_sync     <= '0;
      stopped_sync     <= '0;
      vlow_sync        <= '0;
      vhigh_sync       <= '0;
      fb_gray_sync0    <= '0;
      fb_gray_sync1    <= '0;
      fb_gray_last     <= '0;
      fb_quiet         <= '0;
      phi_gray_sync0   <= '0;
      phi_gray_sync1   <= '0;
      stop_ack         <= 1'b0;
    end else begin
      rise_once_sync0  <= rise_once;
      rise_once_sync1  <= rise_once_sync0;
      rise_once_last   <= rise_once_sync1;
      rise_twice_sync0 <= rise_twice;
      rise_twice_sync1 <= rise_twice_sync0;
      rise_twice_last  <= rise_twice_sync1;
      fall_once_sync0  <= fall_once;
      fall_once_sync1  <= fall_once_sync0;
      fall_once_last   <= fall_once_sync1;
      fall_twice_sync0 <= fall_twice;
      fall_twice_sync1 <= fall_twice_sync0;
      fall_twice_last  <= fall_twice_sync1;
      rise_seen_last   <= rise_seen;
      fall_seen_last   <= fall_seen;
      run_ack_sync     <= {run_ack_sync[0], run_sync[1]};
      stopped_sync     <= {stopped_sync[1:0], ref_stopped};
      vlow_sync        <= {vlow_sync[0], vlow};
      vhigh_sync       <= {vhigh_sync[0], vhigh};
      fb_gray_sync0    <= fb_gray;
      fb_gray_sync1    <= fb_gray_sync0;
      fb_gray_last     <= fb_gray_sync1;
      phi_gray_sync0   <= phi_gray;
      phi_gray_sync1   <= phi_gray_sync0;
      stop_ack         <= stopped_sync[1];
      if (fb_gray_sync1 != fb_gray_last)
        fb_quiet <= '0;
      else if (fb_quiet != STALL_CYCLES)
        fb_quiet <= fb_quiet + 5'd1;
    end

  // the two edges of one pulse can reach clk_ref a cycle apart, so a pulse on one edge pairs with
  // one on the other edge in this cycle or the last
  assign rise_seen       = rise_once_sync1 != rise_once_last;
  assign fall_seen       = fall_once_sync1 != fall_once_last;
  assign very_wide_pulse = rise_twice_sync1 != rise_twice_last || fall_twice_sync1 != fall_twice_last;
  assign wide_pulse      = very_wide_pulse || (rise_seen && (fall_seen || fall_seen_last)) ||
                           (fall_seen && rise_seen_last);
  assign watchdog_event  = stopped_sync[1] && !stopped_sync[2];
  assign outside_window  = vlow_sync[1] || vhigh_sync[1];

  // a stopped oscillator also stops the phi samplers, so a quiet cycle would pass for a good one.
  // fb at its slowest (15 MHz) moves at least every fourth reference cycle, and in lock every
  // cycle but one sampled on the aligned edge.
  assign fb_live            = fb_quiet < FB_LIVE;
  assign oscillator_stopped = fb_quiet == STALL_CYCLES;

  // phi moves the ring 3 to 7 steps between two samples in lock, and 1 to 7 anywhere between 50
  // and 350 MHz, so a single quiet sample means a stop. The first synchroniser flop is compared with
  // the sample before it, so that lock clears on the edge after the first quiet sample. While phi
  // runs, the two differ in a bit that is not changing, so a flop still resolving cannot make them
  // look equal. The restart, which reruns the search, still waits for the stall count on fb.
  assign phi_live = phi_gray_sync0 != phi_gray_sync1;

  // registers
  logic       enable, manual, hold_gates;
  logic [1:0] ratio;
  logic [3:0] manual_band;
  logic [7:0] lock_count;
  logic       lost_lock, cal_failed, calibrated, ratio_refused, band_moved;
  logic       sequence_request, mode_change;

  // sequencer
  state_t      state;
  logic [9:0]  timer;
  logic [3:0]  bit_mask, kept_band;
  logic        ack_seen;
  logic [7:0]  good_cycles;
  logic [4:0]  high_cycles, low_cycles;
  logic [14:0] error_history;
  logic        en_q, cal_q, sel5_q, sel6_q, gate_q, lock_q;
  logic [3:0]  band_q;
  logic [1:0]  state_view;
  logic        good_cycle, lose_lock, step_up, step_down, tracking, stalled;
  logic [4:0]  error_total;

  assign good_cycle = !wide_pulse && !outside_window && fb_live && phi_live;
  assign tracking   = !manual && calibrated && phi_live && (state == PULL || state == LOCKED);
  assign step_up    = tracking && high_cycles == TRACK_CYCLES - 5'd1 && vhigh_sync[1] && band_q != 4'd15;
  assign step_down  = tracking && low_cycles == TRACK_CYCLES - 5'd1 && vlow_sync[1] && band_q != 4'd0;
  assign stalled    = oscillator_stopped && (state == PULL || state == LOCKED);
  assign mode_change = reg_write && reg_addr == 2'd0 && reg_wdata[3] != manual;

  always_comb begin
    error_total = '0;
    for (int i = 0; i < 15; i++)
      error_total = error_total + {4'd0, error_history[i]};
  end

  assign lose_lock = error_total + {4'd0, very_wide_pulse} >= 5'd4 || watchdog_event || !phi_live;

  always_comb
    case (state)
      OFF:          state_view = 2'd0;
      PULL, FAILED: state_view = 2'd2;
      LOCKED:       state_view = 2'd3;
      default:      state_view = 2'd1;
    endcase

  always_ff @(posedge clk_ref or negedge rst_ref_n)
    if (!rst_ref_n) begin
      enable           <= 1'b0;
      ratio            <= 2'd0;
      manual           <= 1'b0;
      hold_gates       <= 1'b0;
      manual_band      <= 4'd0;
      lock_count       <= LOCK_DEFAULT;
      lost_lock        <= 1'b0;
      cal_failed       <= 1'b0;
      calibrated       <= 1'b0;
      ratio_refused    <= 1'b0;
      band_moved       <= 1'b0;
      sequence_request <= 1'b0;
      state            <= OFF;
      timer            <= '0;
      bit_mask         <= 4'd0;
      kept_band        <= 4'd0;
      ack_seen         <= 1'b0;
      count_run        <= 1'b0;
      good_cycles      <= '0;
      high_cycles      <= '0;
      low_cycles       <= '0;
      error_history    <= '0;
      en_q             <= 1'b0;
      cal_q            <= 1'b0;
      sel5_q           <= 1'b0;
      sel6_q           <= 1'b0;
      gate_q           <= 1'b0;
      lock_q           <= 1'b0;
      band_q           <= 4'd0;
      reg_rdata        <= '0;
    end else begin
      // register writes
      if (reg_write) begin
        case (reg_addr)
          2'd0: begin
            enable     <= reg_wdata[0];
            manual     <= reg_wdata[3];
            hold_gates <= reg_wdata[5];
            if (reg_wdata[2:1] == 2'd3) begin
              ratio_refused <= 1'b1;
              if (reg_wdata[0] != enable || (reg_wdata[0] && reg_wdata[4]))
                sequence_request <= 1'b1;
            end else begin
              ratio_refused <= 1'b0;
              ratio         <= reg_wdata[2:1];
              if (reg_wdata[0] != enable ||
                  (reg_wdata[0] && (reg_wdata[4] || reg_wdata[2:1] != ratio)))
                sequence_request <= 1'b1;
            end
          end
          2'd1: manual_band <= reg_wdata[3:0];
          2'd2: begin
            if (reg_wdata[1]) lost_lock  <= 1'b0;
            if (reg_wdata[5]) band_moved <= 1'b0;
          end
          default: begin
            if (reg_wdata < LOCK_MIN)
              lock_count <= LOCK_MIN;
            else if (reg_wdata > LOCK_MAX)
              lock_count <= LOCK_MAX;
            else
              lock_count <= reg_wdata;
          end
        endcase
      end

      // band tracking counters
      // a slewing vctrl is no reason to step, so the count also needs a settled phase
      if (!tracking || !vhigh_sync[1] || wide_pulse || step_up)
        high_cycles <= '0;
      else if (high_cycles != TRACK_CYCLES - 5'd1)
        high_cycles <= high_cycles + 5'd1;
      if (!tracking || !vlow_sync[1] || wide_pulse || step_down)
        low_cycles <= '0;
      else if (low_cycles != TRACK_CYCLES - 5'd1)
        low_cycles <= low_cycles + 5'd1;

      // hold_gates closes gates left open without lock: the output is masked from the edge that
      // sets it, and the gate register is cleared on the next
      if (hold_gates && !lock_q)
        gate_q <= 1'b0;

      // sequencer
      timer <= timer + 10'd1;
      if (sequence_request && !(reg_write && reg_addr == 2'd0)) begin
        // the gates close first, every other output holds until the close ends
        sequence_request <= 1'b0;
        state            <= CLOSE;
        timer            <= '0;
        gate_q           <= 1'b0;
        count_run        <= 1'b0;
      end else if (stalled) begin
        // the ramp core's dead state (both ramps at 0 V) is left only with en low, which the
        // close gives
        state     <= CLOSE;
        timer     <= '0;
        gate_q    <= 1'b0;
        lock_q    <= 1'b0;
        lost_lock <= 1'b1;
      end else begin
        case (state)
          OFF: timer <= '0;

          CLOSE: begin
            if (timer == CLOSE_CYCLES - 10'd1) begin
              lock_q     <= 1'b0;
              calibrated <= 1'b0;
              cal_failed <= 1'b0;
              en_q       <= 1'b0;
              cal_q      <= 1'b0;
            end
            if (timer == CLOSE_CYCLES + EN_LOW_CYCLES - 10'd1) begin
              timer <= '0;
              if (enable) begin
                state  <= START;
                en_q   <= 1'b1;
                cal_q  <= 1'b1;
                sel5_q <= ratio == 2'd1;
                sel6_q <= ratio == 2'd2;
                band_q <= manual ? manual_band : 4'b1000;
              end else begin
                state  <= OFF;
                band_q <= 4'd0;
              end
            end
          end

          START:
            if (timer == START_CYCLES - 10'd1) begin
              timer <= '0;
              if (manual) begin
                state       <= PULL;
                cal_q       <= 1'b0;
                good_cycles <= '0;
              end else begin
                state     <= SETTLE;
                bit_mask  <= 4'b1000;
                kept_band <= 4'd0;
                band_q    <= 4'b1000;
              end
            end

          SETTLE:
            if (timer == SETTLE_CYCLES - 10'd1) begin
              state     <= COUNT;
              timer     <= '0;
              count_run <= 1'b1;
              ack_seen  <= 1'b0;
            end

          COUNT: begin
            if (run_ack_sync[1])
              ack_seen <= 1'b1;
            if (timer == COUNT_CYCLES - 10'd1) begin
              state     <= READ;
              timer     <= '0;
              count_run <= 1'b0;
            end
          end

          // a count that never started (fb stopped) reads as zero
          READ:
            if (!run_ack_sync[1] || timer == READ_TIMEOUT - 10'd1) begin
              timer <= '0;
              if (!ack_seen || fb_count <= COUNT_KEEP)
                kept_band <= kept_band | bit_mask;
              if (bit_mask == 4'b0001) begin
                state  <= FINAL;
                band_q <= (!ack_seen || fb_count <= COUNT_KEEP) ? (kept_band | bit_mask) : kept_band;
              end else begin
                state    <= SETTLE;
                bit_mask <= bit_mask >> 1;
                band_q   <= ((!ack_seen || fb_count <= COUNT_KEEP) ? (kept_band | bit_mask) : kept_band)
                            | (bit_mask >> 1);
              end
            end

          FINAL:
            if (timer == SETTLE_CYCLES - 10'd1) begin
              state       <= PULL;
              timer       <= '0;
              cal_q       <= 1'b0;
              good_cycles <= '0;
            end

          // the lock timeout counts from every entry to PULL and restarts on a mode change, so a
          // band left wrong by an interrupted search or a manual band out of reach is flagged
          PULL: begin
            if (mode_change)
              timer <= '0;
            good_cycles <= good_cycle ? good_cycles + 8'd1 : 8'd0;
            if (step_up || step_down) begin
              band_q      <= step_up ? band_q + 4'd1 : band_q - 4'd1;
              band_moved  <= 1'b1;
              good_cycles <= '0;
            end else if (good_cycle && good_cycles + 8'd1 >= lock_count) begin
              state         <= LOCKED;
              lock_q        <= 1'b1;
              gate_q        <= 1'b1;
              calibrated    <= 1'b1;
              error_history <= '0;
            end else if (timer == LOCK_TIMEOUT && !mode_change) begin
              state      <= FAILED;
              cal_failed <= 1'b1;
            end
          end

          LOCKED: begin
            error_history <= {error_history[13:0], very_wide_pulse};
            if (step_up || step_down) begin
              state       <= PULL;
              timer       <= '0;
              band_q      <= step_up ? band_q + 4'd1 : band_q - 4'd1;
              band_moved  <= 1'b1;
              good_cycles <= '0;
              lock_q      <= 1'b0;
              if (hold_gates) gate_q <= 1'b0;
            end else if (lose_lock) begin
              state       <= PULL;
              timer       <= '0;
              lost_lock   <= 1'b1;
              good_cycles <= '0;
              lock_q      <= 1'b0;
              if (hold_gates) gate_q <= 1'b0;
            end
          end

          FAILED: timer <= '0;

          default: state <= OFF;
        endcase
      end

      // register reads
      case (reg_addr)
        2'd0:    reg_rdata <= {2'b00, hold_gates, 1'b0, manual, ratio, enable};
        2'd1:    reg_rdata <= {4'd0, band_q};
        2'd2:    reg_rdata <= {state_view, band_moved, ratio_refused, calibrated,
                               cal_failed, lost_lock, lock_q && !stopped_sync[1] && phi_live};
        default: reg_rdata <= lock_count;
      endcase
    end

  // outputs
  // the watchdog acts on lock and the gates straight from the fb side, because the rest of the
  // logic stops with the reference
  assign en      = en_q;
  assign cal     = cal_q;
  assign sel5    = sel5_q;
  assign sel6    = sel6_q;
  assign band    = band_q;
  assign lock    = lock_q && !ref_stopped;
  assign gate_en = gate_q && !(hold_gates && (ref_stopped || !lock_q));

endmodule
