// Self-checking bench of tamsel_ctrl in closed loop with the behavioural analog.
`timescale 1ns / 1fs
module tamsel_ctrl_tb;

  localparam real T_REF_NS = 6.4;
  localparam real T_CLK_NS = 12.8;
  localparam real WINDOW_S = 256 * 6.4e-9;       // COUNT_REF reference cycles
  localparam real F_OUT = 2.5e9;
  localparam real LOCK_LIMIT_US = 20.0;           // Tamsel specification, lock_time
  localparam real CP_LEAD_MIN_NS = 200.0;         // design review R12
  localparam int  LOCK_EDGES = 256 + 3;           // clean cycles, plus the perr capture

  // STATES of tamsel_ctrl (STATUS.state)
  localparam logic [3:0] S_OFF = 4'd0, S_BIAS = 4'd1, S_SEARCH = 4'd5, S_TRIM_B = 4'd8,
                         S_LEAD = 4'd9, S_ACQUIRE = 4'd10, S_LOCKED = 4'd11, S_NO_BAND = 4'd12,
                         S_MODE_FAIL = 4'd13;

  logic        refclk = 1'b0, clk = 1'b0, rst_n = 1'b0;
  logic        psel = 1'b0, penable = 1'b0, pwrite = 1'b0;
  logic [4:0]  paddr = '0;
  logic [31:0] pwdata = '0;
  wire  [31:0] prdata;
  wire         pready, pslverr;
  wire         fbclk, perr, vc_hi, vc_lo;
  wire  [1:0]  mode;
  wire         bias_en, cp_en, hold;
  wire  [4:0]  ring_en;
  wire  [3:0]  band;
  wire  [2:0]  icp;
  wire  [1:0]  hold_sel;

  tamsel_ctrl dut (.*);
  tamsel_analog ana (.*);

  // CLOCKS: clk is ref/2, its edges 1.7 ns off the reference's
  always #(T_REF_NS / 2) refclk = ~refclk;
  initial begin
    #1.7;
    forever #(T_CLK_NS / 2) clk = ~clk;
  end

  // BOOKKEEPING
  int    failures = 0;
  int    checks = 0;
  int    cases = 0;
  int    case_fail = 0;
  int    case_lines = 0;
  string case_name = "start";
  string missed_cases = "";
  real   t_reset = 0.0;
  longint ref_edges = 0;

  always @(posedge refclk) ref_edges++;

  task automatic check(input bit ok, input string what);
    checks++;
    if (!ok) begin
      failures++;
      case_fail++;
      if (case_lines < 20) $display("miss: %s: %s", case_name, what);
      case_lines++;
    end
  endtask

  task automatic reset_dut(input int set);
    monitor_on = 1'b0;
    rst_n = 1'b0;
    psel = 1'b0;
    penable = 1'b0;
    pwrite = 1'b0;
    ana.reset_state(set);
    foreach (t_enter[i]) t_enter[i] = -1.0;
    repeat (3) @(posedge clk);
    #1;
    rst_n = 1'b1;
    t_reset = $realtime;
    monitor_reset();
  endtask

  task automatic begin_case(input string name, input int set);
    case_name = name;
    case_fail = 0;
    case_lines = 0;
    reset_dut(set);
  endtask

  task automatic end_case();
    cases++;
    if (case_fail != 0) missed_cases = {missed_cases, " ", case_name};
    $display("case %s: %s", case_name, (case_fail == 0) ? "pass" : $sformatf("FAIL (%0d)", case_fail));
  endtask

  // APB3
  task automatic apb(input logic write, input logic [4:0] addr, input logic [31:0] wdata,
                     output logic [31:0] rdata, output logic err);
    @(posedge clk);
    #1;
    psel = 1'b1;
    pwrite = write;
    paddr = addr;
    pwdata = wdata;
    penable = 1'b0;
    @(posedge clk);
    #1;
    penable = 1'b1;
    #2;
    rdata = prdata;
    err = pslverr;
    check(pready === 1'b1, "pready low");
    @(posedge clk);
    #1;
    psel = 1'b0;
    penable = 1'b0;
    pwrite = 1'b0;
  endtask

  task automatic reg_write(input logic [4:0] addr, input logic [31:0] wdata);
    logic [31:0] r;
    logic e;
    apb(1'b1, addr, wdata, r, e);
    check(!e, $sformatf("pslverr on a write to 0x%02h", addr));
  endtask

  task automatic reg_read(input logic [4:0] addr, output logic [31:0] rdata);
    logic e;
    apb(1'b0, addr, 32'd0, rdata, e);
    check(!e, $sformatf("pslverr on a read of 0x%02h", addr));
  endtask

  // STATUS fields
  typedef struct {
    bit locked, lost_lock, vc_hi, vc_lo, no_band, mode_fail, busy;
    int state, tries;
  } status_t;

  task automatic read_status(output status_t s);
    logic [31:0] r;
    reg_read(5'h0C, r);
    s.locked = r[0];
    s.lost_lock = r[1];
    s.vc_hi = r[2];
    s.vc_lo = r[3];
    s.no_band = r[4];
    s.mode_fail = r[5];
    s.busy = r[6];
    s.state = int'(r[11:8]);
    s.tries = int'(r[13:12]);
  endtask

  task automatic read_counts(output int search_count, output int trim_d);
    logic [31:0] r;
    reg_read(5'h10, r);
    search_count = int'(r[10:0]);
    trim_d = int'($signed(r[28:16]));
  endtask

  // WAITS (bounded)
  task automatic wait_state(input logic [3:0] st, input real limit_ns, output bit ok);
    real t0;
    t0 = $realtime;
    ok = 1'b0;
    while ($realtime - t0 < limit_ns) begin
      @(posedge clk);
      if (dut.state == st) begin
        ok = 1'b1;
        return;
      end
    end
  endtask

  task automatic run_ns(input real t);
    #(t);
  endtask

  // MODEL FIGURES the checks are held to
  function automatic real krel();
    return ana.kvco_scale * ana.kvco / ana.band_f[ana.lock_band];
  endfunction

  function automatic real f_at(input int b, input real v);
    return ana.band_f[b] * ana.f_scale * (1.0 + krel() * (v - ana.v_mid));
  endfunction

  function automatic real search_exact(input int b);
    return f_at(b, ana.v_mid) / 16.0 * WINDOW_S / 2.0;
  endfunction

  function automatic real trim_exact(input int b);
    return (f_at(b, ana.v_b) - f_at(b, ana.v_a)) / 16.0 * WINDOW_S;
  endfunction

  function automatic real v_lock(input int b);
    return ana.v_mid + (F_OUT / (ana.band_f[b] * ana.f_scale) - 1.0) / krel();
  endfunction

  function automatic int pump_formula(input int d);
    int c;
    if (d <= 0) return 7;
    c = 4 + int'($floor($ln(real'(dut.TRIM_NOMINAL) / d) / $ln(1.14) + 0.5));
    return (c < 0) ? 0 : (c > 7) ? 7 : c;
  endfunction

  function automatic real abs_r(input real x);
    return (x < 0.0) ? -x : x;
  endfunction

  // closest band by the model's counts, within one count of quantisation
  function automatic bit band_is_closest(input int b);
    for (int k = 0; k < 16; k++)
      if (abs_r(search_exact(b) - 128.0) > abs_r(search_exact(k) - 128.0) + 1.0) return 1'b0;
    return 1'b1;
  endfunction

  // SEQUENCE MONITORS (every clk, from reset release)
  bit         monitor_on = 1'b0;
  logic [4:0] ring_prev;
  logic [3:0] band_prev;
  logic       locked_prev, cp_prev, hold_prev;
  real        t_cp_rise;

  task automatic monitor_reset();
    ring_prev = ring_en;
    band_prev = band;
    locked_prev = dut.locked;
    cp_prev = cp_en;
    hold_prev = hold;
    t_cp_rise = $realtime;
    monitor_on = 1'b1;
  endtask

  always @(negedge clk) begin
    if (monitor_on && rst_n) begin
      if (ring_en != ring_prev)
        check(ring_en == 5'd0 || (ring_prev != 5'h1F && ring_en == {ring_prev[3:0], 1'b1}),
              $sformatf("rings released out of order: %05b after %05b", ring_en, ring_prev));
      if (band != band_prev) begin
        check(!(locked_prev && dut.locked), "band changed while locked");
        check(!cp_en && !cp_prev, "band changed with the pump on");
      end
      if (cp_en && !cp_prev) t_cp_rise = $realtime;
      if (!hold && hold_prev)
        check(cp_en && $realtime - t_cp_rise >= CP_LEAD_MIN_NS,
              $sformatf("hold released %.1f ns after cp_en (at least 200 ns)", $realtime - t_cp_rise));
      if (!hold) check(hold_sel == 2'b00, "hold_sel not 00 with hold released");
      if (hold_sel != 2'b00) check(!cp_en, "pump on during the gain trim");
      if (dut.locked) check(cp_en && !hold, "locked with the pump off or V_CTRL held");
      ring_prev = ring_en;
      band_prev = band;
      locked_prev = dut.locked;
      cp_prev = cp_en;
      hold_prev = hold;
    end
  end

  // first entry of each state since reset, for the sequence's time line
  real t_enter [16];

  always @(dut.state) if (rst_n && t_enter[dut.state] < 0.0) t_enter[dut.state] = $realtime - t_reset;

  task automatic sequence_times(input string what);
    $display("sequence %s (us from reset): preset %.3f, search %.3f, trim %.3f, pump on %.3f, hold released %.3f, locked %.3f",
             what, t_enter[2] / 1000.0, t_enter[5] / 1000.0, t_enter[7] / 1000.0,
             t_enter[9] / 1000.0, t_enter[10] / 1000.0, t_enter[11] / 1000.0);
  endtask

  // CASE PIECES

  // Runs to lock from reset and checks the calibration against the model's figures.
  task automatic expect_lock(input string what, output real lock_us);
    bit ok;
    int count, d;
    status_t s;
    lock_us = -1.0;
    wait_state(S_LOCKED, 60000.0, ok);
    check(ok, {what, ": no lock within 60 us"});
    if (!ok) return;
    lock_us = ($realtime - t_reset) / 1000.0;
    read_counts(count, d);
    if (!dut.band_ovr_en) begin
      check(abs_r(count - search_exact(band)) <= 1.0,
            $sformatf("%s: band %0d count %0d, model %.2f", what, band, count, search_exact(band)));
      check(band_is_closest(band), $sformatf("%s: band %0d is not the closest", what, band));
    end
    if (!dut.pump_ovr_en) begin
      check(abs_r(d - trim_exact(band)) <= 2.0,
            $sformatf("%s: trim difference %0d, model %.2f", what, d, trim_exact(band)));
      check(icp == 3'(pump_formula(d)),
            $sformatf("%s: pump code %0d for d = %0d, formula %0d", what, icp, d, pump_formula(d)));
    end
    run_ns(3000.0);
    read_status(s);
    check(s.locked && !s.lost_lock && !s.busy && !s.no_band && !s.mode_fail && s.state == S_LOCKED,
          $sformatf("%s: status after lock %p", what, s));
    check(abs_r(ana.v - v_lock(band)) < 0.02,
          $sformatf("%s: V_CTRL %.4f V, lock point %.4f V", what, ana.v, v_lock(band)));
    $display("lock %s: band %0d (count %0d), trim d %0d, pump %0d, V_CTRL %.3f V, locked at %.2f us; oscillator figures from the plan: %s",
             what, band, count, d, icp, ana.v, lock_us, (ana.set_planned == "") ? "none" : ana.set_planned);
  endtask

  task automatic inject_at(input int p0, input int p1, input int p2, input int p3, input int n);
    logic [63:0] bits;
    bits = '0;
    bits[p0] = 1'b1;
    bits[p1] = 1'b1;
    bits[p2] = 1'b1;
    if (n > 3) bits[p3] = 1'b1;
    @(posedge refclk);
    #0.1;
    ana.inject(bits, 64);
  endtask

  // CASES

  task automatic case_lock_sets();
    real t_us;
    for (int s = 0; s < ana.N_SETS; s++) begin
      begin_case($sformatf("lock_set%0d", s), s);
      case_name = {"lock ", ana.set_name};
      expect_lock(ana.set_name, t_us);
      check(t_us > 0.0 && t_us <= LOCK_LIMIT_US, $sformatf("lock time %.2f us over 20 us", t_us));
      sequence_times(ana.set_name);
      end_case();
    end
  endtask

  // 256 clean reference cycles to lock, counted at the perr pin (design review R18)
  task automatic case_lock_count();
    bit ok, early;
    longint e0, e_flag, e_lock;
    begin_case("lock_count_ref", 0);
    wait_state(S_ACQUIRE, 30000.0, ok);
    check(ok, "no acquisition");
    ana.perr_block = 1'b1;
    run_ns(3000.0);
    // 255 clean cycles, one flagged, then clean
    @(posedge refclk);
    #0.1;
    ana.perr_block = 1'b0;
    e0 = ref_edges;
    early = 1'b0;
    while (ref_edges - e0 < 255) begin
      @(posedge refclk);
      #0.1;
      if (dut.lock_ok) early = 1'b1;
    end
    check(!early, "lock rule met within 255 clean cycles");
    ana.perr_block = 1'b1;
    @(posedge refclk);
    #0.1;
    ana.perr_block = 1'b0;
    e_flag = ref_edges;
    e_lock = -1;
    while (ref_edges - e_flag < 600) begin
      @(posedge refclk);
      #0.2;
      if (dut.lock_ok && e_lock < 0) e_lock = ref_edges;
    end
    check(e_lock - e_flag == LOCK_EDGES,
          $sformatf("lock rule met %0d reference edges after the flag, expected %0d", e_lock - e_flag, LOCK_EDGES));
    wait_state(S_LOCKED, 200.0, ok);
    check(ok, "locked not set after the lock rule");
    $display("lock rule: met %0d reference edges after the last flagged cycle (256 clean cycles and 3 edges of capture)",
             e_lock - e_flag);
    end_case();
  endtask

  // loss of lock: 4 flagged cycles in any 16, one bit a reference cycle (design review R18)
  task automatic loss_try(input string what, input int p0, input int p1, input int p2, input int p3,
                          input int n, input bit lose);
    status_t s;
    bit ok;
    inject_at(p0, p1, p2, p3, n);
    run_ns(100 * T_REF_NS);
    read_status(s);
    check(s.locked == !lose && s.lost_lock == lose,
          $sformatf("%s: locked %0d lost_lock %0d", what, s.locked, s.lost_lock));
    if (lose) begin
      wait_state(S_LOCKED, 4000.0, ok);
      check(ok, {what, ": no relock after the flags"});
      read_status(s);
      check(s.locked && s.lost_lock, {what, ": lost_lock not sticky after relock"});
      reg_write(5'h0C, 32'h2);
      read_status(s);
      check(s.locked && !s.lost_lock, {what, ": lost_lock not cleared by writing 1"});
    end
  endtask

  task automatic case_loss();
    real t_us;
    begin_case("loss_of_lock", 0);
    expect_lock("tt", t_us);
    loss_try("3 flags in 16", 0, 7, 15, 0, 3, 1'b0);
    loss_try("4 flags in 17", 0, 5, 10, 16, 4, 1'b0);
    loss_try("4 flags in 16", 0, 5, 10, 15, 4, 1'b1);
    loss_try("4 flags in a row", 0, 1, 2, 3, 4, 1'b1);
    end_case();
  endtask

  task automatic case_no_band(input string name, input int kind);
    bit ok;
    int count, d, want;
    status_t s;
    real x0;
    begin_case(name, 0);
    case (kind)
      0: ana.f_scale = 0.8 * F_OUT / ana.band_f[15];      // every band too slow
      1: ana.f_scale = 1.2 * F_OUT / ana.band_f[0];       // every band too fast
      default: begin
        // counts x0 + 13 (k - 8): 2 and 3 give the best band 6 off, 4 and 5 give it 5 off
        x0 = (kind == 2) ? 122.25 : (kind == 3) ? 121.25 : (kind == 4) ? 123.25 : 120.25;
        for (int k = 0; k < 16; k++) ana.band_f[k] = (x0 + 13.0 * (k - 8)) * 2.0 * 16.0 / WINDOW_S;
        ana.f_band = ana.band_f[8];
      end
    endcase
    want = (kind == 0) ? 15 : (kind == 1) ? 0 : (kind == 2 || kind == 4) ? 8 : 9;
    if (kind < 4) begin
      wait_state(S_NO_BAND, 30000.0, ok);
      check(ok, "no_band not reached");
      run_ns(2000.0);
      read_status(s);
      read_counts(count, d);
      check(s.no_band && !s.busy && !s.locked && s.state == S_NO_BAND,
            $sformatf("status %p", s));
      check(band == 4'(want), $sformatf("best band %0d, expected %0d", band, want));
      check(!cp_en && hold && hold_sel == 2'b00, "pump on or V_CTRL not held at V_MID after no_band");
      check(abs_r(count - search_exact(want)) <= 1.0,
            $sformatf("count %0d, model %.2f", count, search_exact(want)));
      $display("no band (%s): band %0d, count %0d", name, band, count);
    end else begin
      expect_lock(name, x0);
      check(band == 4'(want), $sformatf("band %0d, expected %0d", band, want));
    end
    end_case();
  endtask

  // every preset lands in mode m: three tries, then mode_fail
  task automatic case_mode_fail(input int m);
    bit ok;
    status_t s;
    begin_case($sformatf("mode_%0d_fails", m), 0);
    ana.preset_count = 3;
    for (int i = 0; i < 3; i++) ana.preset_modes[i] = m;
    wait_state(S_MODE_FAIL, 10000.0, ok);
    check(ok, "mode_fail not reached");
    run_ns(2000.0);
    read_status(s);
    check(s.mode_fail && !s.busy && !s.locked && s.tries == 3 && s.state == S_MODE_FAIL,
          $sformatf("status %p", s));
    check(ana.presets_seen == 3, $sformatf("%0d presets, expected 3", ana.presets_seen));
    check(ring_en == 5'd0 && !cp_en && hold && hold_sel == 2'b00, "outputs after mode_fail");
    end_case();
  endtask

  task automatic case_mode_recover(input int m1, input int m2, input int tries);
    real t_us;
    status_t s;
    begin_case($sformatf("mode_recovers_try%0d", tries), 0);
    ana.preset_count = tries - 1;
    ana.preset_modes[0] = m1;
    ana.preset_modes[1] = m2;
    expect_lock("recovery", t_us);
    read_status(s);
    check(s.tries == tries, $sformatf("tries %0d, expected %0d", s.tries, tries));
    check(ana.presets_seen == tries, $sformatf("%0d presets, expected %0d", ana.presets_seen, tries));
    end_case();
  endtask

  // the array leaves mode -2 after the hold is released: the second check fails
  task automatic case_mode_after_lock();
    bit ok;
    real t_us;
    status_t s;
    begin_case("mode_change_after_lock", 0);
    wait_state(S_ACQUIRE, 30000.0, ok);
    check(ok, "no acquisition");
    ana.set_array_mode(1);
    while (ring_en != 5'd0 && $realtime - t_reset < 40000.0) @(negedge clk);
    check(!dut.locked, "locked set in a wrong mode");
    check(!cp_en && hold && hold_sel == 2'b00, "pump on or V_CTRL free after the failed check");
    run_ns(300.0);
    check(abs_r(ana.v - ana.v_mid) < 0.005, $sformatf("V_CTRL %.4f V, not held at V_MID", ana.v));
    expect_lock("after the second check", t_us);
    read_status(s);
    check(s.tries == 2 && !s.lost_lock, $sformatf("status %p", s));
    end_case();
  endtask

  // V_CTRL driven beyond each window edge by a slow drift while locked
  task automatic drift_to(input real v_target, input real t_ns);
    real s0, s1;
    s0 = ana.f_scale;
    s1 = F_OUT / (ana.band_f[band] * (1.0 + krel() * (v_target - ana.v_mid)));
    for (int i = 1; i <= 100; i++) begin
      run_ns(t_ns / 100.0);
      ana.f_scale = s0 + (s1 - s0) * i / 100.0;
    end
    run_ns(1000.0);
  endtask

  task automatic case_rails();
    real t_us;
    status_t s;
    logic [3:0] b;
    begin_case("vctrl_rails", 0);
    expect_lock("tt", t_us);
    b = band;
    drift_to(ana.v_hi + 0.04, 8000.0);
    read_status(s);
    check(s.vc_hi && !s.vc_lo && s.locked && !s.lost_lock,
          $sformatf("near V_HI (V_CTRL %.3f V): %p", ana.v, s));
    drift_to(ana.v_lo - 0.04, 16000.0);
    read_status(s);
    check(!s.vc_hi && s.vc_lo && s.locked && !s.lost_lock,
          $sformatf("near V_LO (V_CTRL %.3f V): %p", ana.v, s));
    drift_to(ana.v_mid, 8000.0);
    read_status(s);
    check(!s.vc_hi && !s.vc_lo && s.locked && !s.lost_lock, $sformatf("back at V_MID: %p", s));
    check(band == b, "band moved with the flags");
    end_case();
  endtask

  task automatic case_overrides();
    real t_us;
    logic [31:0] r;
    logic [3:0] b;
    int count0, d0, count1, d1;
    bit seen_other;
    begin_case("overrides", 0);
    expect_lock("tt", t_us);
    read_counts(count0, d0);
    b = band - 4'd1;
    // band override: no search, the trim on the override
    reg_write(5'h04, {28'd0, b});
    reg_write(5'h00, 32'h5);
    reg_write(5'h00, 32'h7);
    seen_other = 1'b0;
    while (dut.state != S_LOCKED && $realtime - t_reset < 80000.0) begin
      @(negedge clk);
      if (band != b && band != b + 4'd1) seen_other = 1'b1;
    end
    check(!seen_other, "band override: the search ran");
    expect_lock("band override", t_us);
    check(band == b, $sformatf("band %0d, override %0d", band, b));
    reg_read(5'h04, r);
    check(r[3:0] == b, "BAND reads another band than the one in use");
    read_counts(count1, d1);
    check(count1 == count0, "search count changed without a search");
    // a new override value while locked changes nothing
    reg_write(5'h04, {28'd0, b + 4'd2});
    run_ns(500.0);
    check(band == b && dut.locked, "band override written while locked moved the band");
    // pump override: no trim
    reg_write(5'h08, 32'd2);
    reg_write(5'h00, 32'h9);
    reg_write(5'h00, 32'hB);
    seen_other = 1'b0;
    while (dut.state != S_LOCKED && $realtime - t_reset < 160000.0) begin
      @(negedge clk);
      if (hold_sel != 2'b00) seen_other = 1'b1;
    end
    check(!seen_other, "pump override: the trim ran");
    expect_lock("pump override", t_us);
    check(icp == 3'd2, $sformatf("pump code %0d, override 2", icp));
    reg_read(5'h08, r);
    check(r[2:0] == 3'd2, "PUMP reads another code than the one in use");
    reg_read(5'h00, r);
    check(r[3:0] == 4'h9, $sformatf("CTRL reads 0x%0h", r));
    end_case();
  endtask

  task automatic case_restart_reset();
    bit ok;
    real t_us, t0;
    status_t s;
    // restart in the middle of a search count
    begin_case("restart_mid_search", 0);
    wait_state(S_SEARCH, 10000.0, ok);
    run_ns(3000.0);
    reg_write(5'h00, 32'h3);
    @(negedge clk);
    check(dut.state == S_BIAS && ring_en == 5'd0 && !cp_en && hold, "restart did not return to bias start-up");
    t0 = $realtime;
    t_reset = t0;
    expect_lock("after restart", t_us);
    check(t_us <= LOCK_LIMIT_US, $sformatf("lock %.2f us after restart", t_us));
    read_status(s);
    check(s.tries == 1, "tries not cleared by restart");
    end_case();

    // restart while locked is no loss of lock
    begin_case("restart_locked", 0);
    expect_lock("first", t_us);
    reg_write(5'h00, 32'h3);
    @(negedge clk);
    check(!dut.locked, "locked kept through a restart");
    t_reset = $realtime;
    expect_lock("after restart", t_us);
    read_status(s);
    check(!s.lost_lock, "restart counted as a loss of lock");
    end_case();

    // reset during the trim
    begin_case("reset_mid_trim", 0);
    wait_state(S_TRIM_B, 20000.0, ok);
    run_ns(500.0);
    rst_n = 1'b0;
    monitor_on = 1'b0;
    #1;
    check(bias_en && ring_en == 5'd0 && band == 4'd8 && icp == 3'd4 && !cp_en && hold &&
          hold_sel == 2'b00, "outputs at reset");
    run_ns(100.0);
    rst_n = 1'b1;
    t_reset = $realtime;
    monitor_reset();
    expect_lock("after reset", t_us);
    end_case();

    // disable and enable
    begin_case("disable_enable", 0);
    expect_lock("first", t_us);
    reg_write(5'h00, 32'h0);
    @(negedge clk);
    read_status(s);
    check(!bias_en && ring_en == 5'd0 && !cp_en && hold && !s.busy && !s.locked && s.state == S_OFF,
          $sformatf("disabled: status %p", s));
    run_ns(1000.0);
    reg_write(5'h00, 32'h1);
    t_reset = $realtime;
    expect_lock("enabled again", t_us);
    end_case();
  endtask

  task automatic case_apb();
    logic [31:0] r;
    logic e;
    begin_case("apb", 0);
    reg_read(5'h14, r);
    check(r == 32'h5453_0001, $sformatf("ID 0x%08h", r));
    reg_read(5'h00, r);
    check(r == 32'h1, $sformatf("CTRL after reset 0x%08h", r));
    apb(1'b0, 5'h18, 32'd0, r, e);
    check(e && r == 32'd0, "read of 0x18: no pslverr");
    apb(1'b1, 5'h1C, 32'hFFFF_FFFF, r, e);
    check(e, "write to 0x1C: no pslverr");
    apb(1'b0, 5'h06, 32'd0, r, e);
    check(e, "misaligned read: no pslverr");
    reg_read(5'h00, r);
    check(r == 32'h1, "CTRL changed by a write elsewhere");
    end_case();
  endtask

  // the trim table against the formula over the whole range of d
  task automatic case_trim_table();
    bit ok;
    int count, d, codes_seen;
    real d_nominal;
    begin_case("trim_table", 0);
    d_nominal = trim_exact(ana.lock_band);
    codes_seen = 0;
    for (int target = 10; target <= 56; target++) begin
      reset_dut(0);
      ana.kvco_scale = target / d_nominal;
      reg_write(5'h04, {28'd0, 4'(ana.lock_band)});
      reg_write(5'h00, 32'h5);
      wait_state(S_LEAD, 10000.0, ok);
      check(ok, $sformatf("d %0d: no trim", target));
      read_counts(count, d);
      check(abs_r(d - trim_exact(ana.lock_band)) <= 2.0,
            $sformatf("d %0d, model %.2f", d, trim_exact(ana.lock_band)));
      check(icp == 3'(pump_formula(d)), $sformatf("d %0d: pump code %0d, formula %0d", d, icp, pump_formula(d)));
      codes_seen = codes_seen | (1 << icp);
    end
    check(codes_seen == 8'hFF, $sformatf("codes reached 0x%02h", codes_seen));
    end_case();
  endtask

  initial begin
    $display("logic bench: tamsel_ctrl with the behavioural analog, %0d parameter sets", ana.N_SETS);
    case_apb();
    case_lock_sets();
    case_lock_count();
    case_loss();
    case_no_band("no_band_slow", 0);
    case_no_band("no_band_fast", 1);
    case_no_band("no_band_6_below", 2);
    case_no_band("no_band_6_above", 3);
    case_no_band("band_5_below", 4);
    case_no_band("band_5_above", 5);
    case_mode_fail(-1);
    case_mode_fail(0);
    case_mode_fail(1);
    case_mode_fail(2);
    case_mode_recover(1, -2, 2);
    case_mode_recover(2, 0, 3);
    case_mode_after_lock();
    case_rails();
    case_overrides();
    case_restart_reset();
    case_trim_table();
    $display("bench: %0d cases, %0d checks, %0d reference cycles simulated", cases, checks, ref_edges);
    if (failures != 0) $display("missed cases:%s", missed_cases);
    $display("bench_end");
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
