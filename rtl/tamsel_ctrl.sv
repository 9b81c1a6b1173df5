// Tamsel PLL controller: mode preset and check, band search, gain trim, lock detection and APB registers.
module tamsel_ctrl (
  input  logic        clk,        // 78.125 MHz, ref/2
  input  logic        rst_n,
  input  logic        refclk,     // 156.25 MHz, the PFD's reference

  input  logic        psel,
  input  logic        penable,
  input  logic        pwrite,
  input  logic [4:0]  paddr,
  input  logic [31:0] pwdata,
  output logic [31:0] prdata,
  output logic        pready,
  output logic        pslverr,

  input  logic        fbclk,      // divided feedback, up to 281.25 MHz in the search
  input  logic        perr,       // PFD phase-error flag, one bit a reference cycle
  input  logic [1:0]  mode,
  input  logic        vc_hi,
  input  logic        vc_lo,

  output logic        bias_en,
  output logic [4:0]  ring_en,
  output logic [3:0]  band,
  output logic [2:0]  icp,
  output logic        cp_en,
  output logic        hold,
  output logic [1:0]  hold_sel
);

  // SEQUENCE CONSTANTS (the lock-time model reads these by name)
  localparam int BIAS_CLK = 64;
  localparam int RELEASE_GAP_CLK = 1;
  localparam int CHECK_WAIT_CLK = 2;
  localparam int RING_OFF_CLK = 4;
  localparam int MODE_TRIES = 3;
  localparam int SETTLE_REF = 16;
  localparam int COUNT_REF = 256;
  localparam int SEARCH_TARGET = 128;
  localparam int NO_BAND_MARGIN = 5;
  localparam int TRIM_NOMINAL = 25;
  localparam int CP_LEAD_CLK = 16;
  localparam int LOCK_CLEAN_REF = 256;
  localparam int LOSS_FLAGS = 4;
  localparam int LOSS_WINDOW_REF = 16;

  // Largest count difference d for each pump code: clamp(4 + round(ln(TRIM_NOMINAL / d) / ln 1.14), 0, 7).
  localparam int TRIM_D7 = 18;
  localparam int TRIM_D6 = 20;
  localparam int TRIM_D5 = 23;
  localparam int TRIM_D4 = 26;
  localparam int TRIM_D3 = 30;
  localparam int TRIM_D2 = 34;
  localparam int TRIM_D1 = 39;

  localparam logic [1:0] MODE_GOOD = 2'b01;  // mode -2: mode0 = 1, mode1 = 0
  localparam logic [3:0] BAND_START = 4'd8;
  localparam logic [2:0] PUMP_MID = 3'd4;
  localparam logic [31:0] ID_VALUE = 32'h5453_0001;

  // STATES (STATUS.state)
  localparam logic [3:0] S_OFF = 4'd0;
  localparam logic [3:0] S_BIAS = 4'd1;
  localparam logic [3:0] S_PRESET = 4'd2;
  localparam logic [3:0] S_CHECK = 4'd3;
  localparam logic [3:0] S_RINGS_OFF = 4'd4;
  localparam logic [3:0] S_SEARCH = 4'd5;
  localparam logic [3:0] S_CLOSE = 4'd6;
  localparam logic [3:0] S_TRIM_A = 4'd7;
  localparam logic [3:0] S_TRIM_B = 4'd8;
  localparam logic [3:0] S_LEAD = 4'd9;
  localparam logic [3:0] S_ACQUIRE = 4'd10;
  localparam logic [3:0] S_LOCKED = 4'd11;
  localparam logic [3:0] S_NO_BAND = 4'd12;
  localparam logic [3:0] S_MODE_FAIL = 4'd13;

  // RESET SYNCHRONISERS (asserted at once, released on each domain's clock)
  logic [1:0] clk_rst_q, ref_rst_q, fb_rst_q;
  logic       crst_n, rrst_n, frst_n;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) clk_rst_q <= 2'b00;
    else        clk_rst_q <= {clk_rst_q[0], 1'b1};

  always_ff @(posedge refclk or negedge rst_n)
    if (!rst_n) ref_rst_q <= 2'b00;
    else        ref_rst_q <= {ref_rst_q[0], 1'b1};

  always_ff @(posedge fbclk or negedge rst_n)
    if (!rst_n) fb_rst_q <= 2'b00;
    else        fb_rst_q <= {fb_rst_q[0], 1'b1};

  assign crst_n = clk_rst_q[1];
  assign rrst_n = ref_rst_q[1];
  assign frst_n = fb_rst_q[1];

  // FEEDBACK DOMAIN: free-running edge counter, gray-coded for the crossing
  logic [11:0] fb_count, fb_gray;
  logic [11:0] fb_next;

  assign fb_next = fb_count + 12'd1;

  always_ff @(posedge fbclk or negedge frst_n)
    if (!frst_n) begin
      fb_count <= '0;
      fb_gray  <= '0;
    end else begin
      fb_count <= fb_next;
      fb_gray  <= fb_next ^ (fb_next >> 1);
    end

  // REFERENCE DOMAIN
  logic        meas_run;                 // clk domain: a count is wanted
  logic        lock_en;                  // clk domain: the lock rule runs
  logic [1:0]  run_q, lock_en_q, perr_q;
  logic [11:0] gray_q1, gray_q2, gray_bin;
  logic [1:0]  mphase;
  logic [8:0]  mtimer;
  logic [11:0] snap, edges_ref;
  logic        done_ref;
  logic [LOSS_WINDOW_REF-2:0] flag_hist;
  logic [8:0]  clean, clean_next;
  logic [4:0]  flags_in_window;
  logic        perr_s, lock_ok;

  localparam logic [1:0] M_IDLE = 2'd0;
  localparam logic [1:0] M_SETTLE = 2'd1;
  localparam logic [1:0] M_COUNT = 2'd2;
  localparam logic [1:0] M_DONE = 2'd3;

  for (genvar i = 0; i < 12; i++) begin : g_gray_bin
    assign gray_bin[i] = ^gray_q2[11:i];
  end

  // count window: SETTLE_REF cycles after the request, then COUNT_REF cycles between snapshots
  always_ff @(posedge refclk or negedge rrst_n)
    if (!rrst_n) begin
      run_q     <= '0;
      gray_q1   <= '0;
      gray_q2   <= '0;
      mphase    <= M_IDLE;
      mtimer    <= '0;
      snap      <= '0;
      edges_ref <= '0;
      done_ref  <= 1'b0;
    end else begin
      run_q   <= {run_q[0], meas_run};
      gray_q1 <= fb_gray;
      gray_q2 <= gray_q1;
      if (!run_q[1]) begin
        mphase   <= M_IDLE;
        done_ref <= 1'b0;
      end else begin
        case (mphase)
          M_IDLE: begin
            mphase <= M_SETTLE;
            mtimer <= '0;
          end
          M_SETTLE:
            if (mtimer == 9'(SETTLE_REF - 1)) begin
              mphase <= M_COUNT;
              mtimer <= '0;
              snap   <= gray_bin;
            end else mtimer <= mtimer + 9'd1;
          M_COUNT:
            if (mtimer == 9'(COUNT_REF - 1)) begin
              mphase    <= M_DONE;
              edges_ref <= gray_bin - snap;
              done_ref  <= 1'b1;
            end else mtimer <= mtimer + 9'd1;
          default: ;
        endcase
      end
    end

  // lock rule, in reference cycles
  assign perr_s = perr_q[1];

  always_comb begin
    flags_in_window = {4'd0, perr_s};
    for (int i = 0; i < LOSS_WINDOW_REF - 1; i++) flags_in_window = flags_in_window + {4'd0, flag_hist[i]};
    if (perr_s)                           clean_next = '0;
    else if (clean == 9'(LOCK_CLEAN_REF))    clean_next = clean;
    else                                     clean_next = clean + 9'd1;
  end

  always_ff @(posedge refclk or negedge rrst_n)
    if (!rrst_n) begin
      lock_en_q <= '0;
      perr_q    <= '0;
      flag_hist <= '0;
      clean     <= '0;
      lock_ok   <= 1'b0;
    end else begin
      lock_en_q <= {lock_en_q[0], lock_en};
      perr_q    <= {perr_q[0], perr};
      if (!lock_en_q[1]) begin
        flag_hist <= '0;
        clean     <= '0;
        lock_ok   <= 1'b0;
      end else begin
        flag_hist <= {flag_hist[LOSS_WINDOW_REF-3:0], perr_s};
        clean     <= clean_next;
        if (lock_ok && flags_in_window >= 5'(LOSS_FLAGS)) lock_ok <= 1'b0;
        else if (clean_next == 9'(LOCK_CLEAN_REF))        lock_ok <= 1'b1;
      end
    end

  // CLOCK DOMAIN: synchronisers
  logic [1:0] mode_q1, mode_q2;
  logic [1:0] vc_hi_q, vc_lo_q, done_q, lock_ok_q;
  logic       done_s, lock_ok_s, mode_ok, vc_hi_s, vc_lo_s;

  always_ff @(posedge clk or negedge crst_n)
    if (!crst_n) begin
      mode_q1   <= '0;
      mode_q2   <= '0;
      vc_hi_q   <= '0;
      vc_lo_q   <= '0;
      done_q    <= '0;
      lock_ok_q <= '0;
    end else begin
      mode_q1   <= mode;
      mode_q2   <= mode_q1;
      vc_hi_q   <= {vc_hi_q[0], vc_hi};
      vc_lo_q   <= {vc_lo_q[0], vc_lo};
      done_q    <= {done_q[0], done_ref};
      lock_ok_q <= {lock_ok_q[0], lock_ok};
    end

  assign done_s    = done_q[1];
  assign lock_ok_s = lock_ok_q[1];
  assign mode_ok   = (mode_q2 == MODE_GOOD);
  assign vc_hi_s   = vc_hi_q[1];
  assign vc_lo_s   = vc_lo_q[1];

  // APB REGISTERS
  logic       enable, band_ovr_en, pump_ovr_en;
  logic [3:0] band_ovr;
  logic [2:0] pump_ovr;
  logic       apb_write, addr_ok, restart_wr, lost_clear;

  assign apb_write  = psel & penable & pwrite;
  assign addr_ok    = (paddr[1:0] == 2'b00) && (paddr[4:2] <= 3'd5);
  assign pready     = 1'b1;
  assign pslverr    = psel & penable & ~addr_ok;
  assign restart_wr = apb_write && paddr == 5'h00 && pwdata[1];
  assign lost_clear = apb_write && paddr == 5'h0C && pwdata[1];

  always_ff @(posedge clk or negedge crst_n)
    if (!crst_n) begin
      enable      <= 1'b1;
      band_ovr_en <= 1'b0;
      pump_ovr_en <= 1'b0;
      band_ovr    <= BAND_START;
      pump_ovr    <= PUMP_MID;
    end else if (apb_write) begin
      case (paddr)
        5'h00: begin
          enable      <= pwdata[0];
          band_ovr_en <= pwdata[2];
          pump_ovr_en <= pwdata[3];
        end
        5'h04: band_ovr <= pwdata[3:0];
        5'h08: pump_ovr <= pwdata[2:0];
        default: ;
      endcase
    end

  // SEQUENCE
  logic [3:0]  state;
  logic [7:0]  timer;
  logic [1:0]  tries;
  logic        locked, lost_lock, no_band, mode_fail, busy;
  logic [3:0]  code;                     // search: bits decided so far
  logic [1:0]  search_bit;
  logic [10:0] c_lo, c_hi;               // counts of code and code + 1
  logic        lo_valid, hi_valid;
  logic [11:0] count_a;
  logic [10:0] search_count;
  logic signed [12:0] trim_d;
  logic [10:0] half;                     // fbclk/2 count of the window
  logic        start, wrong_mode, out_of_tries;
  logic [10:0] err_lo, err_hi, best_count;
  logic [3:0]  best_code;
  logic        best_up, best_miss;
  logic signed [12:0] d_now;
  logic [2:0]  pump_code;

  assign half         = edges_ref[11:1];
  assign start        = enable && (restart_wr || state == S_OFF);
  assign wrong_mode   = !mode_ok && ((state == S_CHECK && timer == 8'(CHECK_WAIT_CLK + 1))
                                     || (state == S_ACQUIRE && lock_ok_s));
  assign out_of_tries = (tries >= 2'(MODE_TRIES));

  // closest-band check
  always_comb begin
    err_lo     = (c_lo > 11'(SEARCH_TARGET)) ? c_lo - 11'(SEARCH_TARGET) : 11'(SEARCH_TARGET) - c_lo;
    err_hi     = (c_hi > 11'(SEARCH_TARGET)) ? c_hi - 11'(SEARCH_TARGET) : 11'(SEARCH_TARGET) - c_hi;
    best_up    = (code != 4'd15) && (err_hi < err_lo);
    best_code  = best_up ? code + 4'd1 : code;
    best_count = best_up ? c_hi : c_lo;
    best_miss  = (best_up ? err_hi : err_lo) > 11'(NO_BAND_MARGIN);
  end

  // gain trim table
  always_comb begin
    d_now = $signed({1'b0, edges_ref}) - $signed({1'b0, count_a});
    if      (d_now <= 13'(TRIM_D7)) pump_code = 3'd7;
    else if (d_now <= 13'(TRIM_D6)) pump_code = 3'd6;
    else if (d_now <= 13'(TRIM_D5)) pump_code = 3'd5;
    else if (d_now <= 13'(TRIM_D4)) pump_code = 3'd4;
    else if (d_now <= 13'(TRIM_D3)) pump_code = 3'd3;
    else if (d_now <= 13'(TRIM_D2)) pump_code = 3'd2;
    else if (d_now <= 13'(TRIM_D1)) pump_code = 3'd1;
    else                       pump_code = 3'd0;
  end

  always_ff @(posedge clk or negedge crst_n)
    if (!crst_n) begin
      state        <= S_BIAS;
      timer        <= '0;
      tries        <= '0;
      bias_en      <= 1'b1;
      ring_en      <= '0;
      band         <= BAND_START;
      icp          <= PUMP_MID;
      cp_en        <= 1'b0;
      hold         <= 1'b1;
      hold_sel     <= 2'b00;
      meas_run     <= 1'b0;
      lock_en      <= 1'b0;
      locked       <= 1'b0;
      lost_lock    <= 1'b0;
      no_band      <= 1'b0;
      mode_fail    <= 1'b0;
      code         <= '0;
      search_bit   <= '0;
      c_lo         <= '0;
      c_hi         <= '0;
      lo_valid     <= 1'b0;
      hi_valid     <= 1'b0;
      count_a      <= '0;
      search_count <= '0;
      trim_d       <= '0;
    end else begin
      if (lost_clear) lost_lock <= 1'b0;

      if (!enable || start) begin
        // stopped, or a new start from bias start-up
        state    <= enable ? S_BIAS : S_OFF;
        bias_en  <= enable;
        timer    <= '0;
        ring_en  <= '0;
        cp_en    <= 1'b0;
        hold     <= 1'b1;
        hold_sel <= 2'b00;
        meas_run <= 1'b0;
        lock_en  <= 1'b0;
        locked   <= 1'b0;
        if (enable) begin
          tries     <= '0;
          lost_lock <= 1'b0;
          no_band   <= 1'b0;
          mode_fail <= 1'b0;
        end

      end else if (wrong_mode) begin
        // pump off, V_CTRL held at V_MID, rings off, then the preset again
        cp_en    <= 1'b0;
        hold     <= 1'b1;
        hold_sel <= 2'b00;
        lock_en  <= 1'b0;
        ring_en  <= '0;
        timer    <= '0;
        if (out_of_tries) begin
          mode_fail <= 1'b1;
          state     <= S_MODE_FAIL;
        end else state <= S_RINGS_OFF;

      end else begin
        case (state)
          S_BIAS, S_RINGS_OFF:
            if (timer == 8'(((state == S_BIAS) ? BIAS_CLK : RING_OFF_CLK) - 1)) begin
              state   <= S_PRESET;
              timer   <= '0;
              tries   <= tries + 2'd1;
              ring_en <= 5'b00001;
            end else timer <= timer + 8'd1;

          // rings released one at a time, 0 to 4
          S_PRESET:
            if (timer == 8'(RELEASE_GAP_CLK - 1)) begin
              timer   <= '0;
              ring_en <= {ring_en[3:0], 1'b1};
              if (ring_en[3]) state <= S_CHECK;
            end else timer <= timer + 8'd1;

          // mode pins taken CHECK_WAIT_CLK after the last release, judged through the synchroniser
          S_CHECK:
            if (timer == 8'(CHECK_WAIT_CLK + 1)) begin
              timer <= '0;
              if (band_ovr_en) begin
                band  <= band_ovr;
                state <= S_TRIM_A;
              end else begin
                band       <= BAND_START;
                code       <= '0;
                search_bit <= 2'd3;
                lo_valid   <= 1'b0;
                hi_valid   <= 1'b0;
                state      <= S_SEARCH;
              end
            end else timer <= timer + 8'd1;

          // binary search over the band bits from 8
          S_SEARCH:
            if (!meas_run) begin
              if (!done_s) meas_run <= 1'b1;
            end else if (done_s) begin
              meas_run <= 1'b0;
              if (half <= 11'(SEARCH_TARGET)) begin
                code     <= band;
                c_lo     <= half;
                lo_valid <= 1'b1;
              end else if (search_bit == 2'd0) begin
                c_hi     <= half;
                hi_valid <= 1'b1;
              end
              if (search_bit == 2'd0) state <= S_CLOSE;
              else begin
                search_bit <= search_bit - 2'd1;
                band <= ((half <= 11'(SEARCH_TARGET)) ? band : code) | (4'd1 << (search_bit - 2'd1));
              end
            end

          // closest of code and code + 1; count whichever is missing
          S_CLOSE:
            if (code == 4'd15 || (lo_valid && hi_valid)) begin
              band         <= best_code;
              search_count <= best_count;
              if (best_miss) begin
                no_band <= 1'b1;
                state   <= S_NO_BAND;
              end else state <= S_TRIM_A;
            end else if (!meas_run) begin
              band <= hi_valid ? code : code + 4'd1;
              if (!done_s) meas_run <= 1'b1;
            end else if (done_s) begin
              meas_run <= 1'b0;
              if (band == code) begin
                c_lo     <= half;
                lo_valid <= 1'b1;
              end else begin
                c_hi     <= half;
                hi_valid <= 1'b1;
              end
            end

          // gain trim: fbclk counts at V_A, then V_B
          S_TRIM_A:
            if (pump_ovr_en) begin
              icp      <= pump_ovr;
              hold_sel <= 2'b00;
              cp_en    <= 1'b1;
              timer    <= '0;
              state    <= S_LEAD;
            end else if (!meas_run) begin
              hold_sel <= 2'b01;
              if (!done_s) meas_run <= 1'b1;
            end else if (done_s) begin
              meas_run <= 1'b0;
              count_a  <= edges_ref;
              hold_sel <= 2'b10;
              state    <= S_TRIM_B;
            end

          S_TRIM_B:
            if (!meas_run) begin
              if (!done_s) meas_run <= 1'b1;
            end else if (done_s) begin
              meas_run <= 1'b0;
              trim_d   <= d_now;
              icp      <= pump_code;
              hold_sel <= 2'b00;
              cp_en    <= 1'b1;
              timer    <= '0;
              state    <= S_LEAD;
            end

          // pump on CP_LEAD_CLK before hold is released
          S_LEAD:
            if (timer == 8'(CP_LEAD_CLK - 1)) begin
              hold    <= 1'b0;
              lock_en <= 1'b1;
              state   <= S_ACQUIRE;
            end else timer <= timer + 8'd1;

          // second mode check once the lock rule is met
          S_ACQUIRE:
            if (lock_ok_s) begin
              locked <= 1'b1;
              state  <= S_LOCKED;
            end

          S_LOCKED:
            if (!lock_ok_s) begin
              locked    <= 1'b0;
              lost_lock <= 1'b1;
              state     <= S_ACQUIRE;
            end

          default: ;
        endcase
      end
    end

  assign busy = !(state == S_OFF || state == S_LOCKED || state == S_NO_BAND || state == S_MODE_FAIL);

  // APB read
  always_comb begin
    prdata = '0;
    if (psel)
      case (paddr)
        5'h00: prdata = {28'd0, pump_ovr_en, band_ovr_en, 1'b0, enable};
        5'h04: prdata = {28'd0, band};
        5'h08: prdata = {29'd0, icp};
        5'h0C: prdata = {18'd0, tries, state, 1'b0, busy, mode_fail, no_band,
                         vc_lo_s, vc_hi_s, lost_lock, locked};
        5'h10: prdata = {3'd0, trim_d, 5'd0, search_count};
        5'h14: prdata = ID_VALUE;
        default: ;
      endcase
  end

endmodule
