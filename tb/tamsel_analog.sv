// Behavioural analog of the Tamsel PLL around tamsel_ctrl, with one parameter set a corner and temperature end.
`timescale 1ns / 1fs
module tamsel_analog (
  input  logic       refclk,
  input  logic       bias_en,
  input  logic [4:0] ring_en,
  input  logic [3:0] band,
  input  logic [2:0] icp,
  input  logic       cp_en,
  input  logic       hold,
  input  logic [1:0] hold_sel,
  output logic       fbclk,
  output logic       perr,
  output logic [1:0] mode,
  output logic       vc_hi,
  output logic       vc_lo
);

  // Fixed behaviour. The pump start is the pump row's bound (design review R12); the mode
  // delay stands for the replica's ringing after the last release.
  localparam real N_DIV = 16.0;
  localparam real HOLD_TAU = 10e-9;       // vhold's pull to V_MID, V_A, V_B
  localparam real PUMP_START = 50e-9;     // pump settled after cp_en
  localparam real PERR_MIN = 1e-9;        // perr: up or dn high longer than this
  localparam real PERR_DELAY_NS = 0.3;    // perr flop's clock to output
  localparam real MODE_DELAY_NS = 20.0;   // sampler valid after the last ring release
  localparam real V_FLOOR = 0.05;         // pump compliance
  localparam real V_CEIL = 2.35;
  localparam real F_MIN = 0.3e9;

  // SET FIGURES
  string set_name, set_run, set_planned;
  real v_lo, v_mid, v_hi, v_a, v_b;
  real r_ohm, c1_f, c2_f, pfd_gain, kvco, band_tau;
  int  lock_band;
  real band_f [16];
  real icp_a [8];

  `include "analog_params.svh"

  // CASE KNOBS (the bench sets these)
  real f_scale;                 // oscillator drift against the set's table
  real kvco_scale;              // gain drift against the set's Kvco
  int  preset_modes [8];        // the mode each preset lands in, in order
  int  preset_count;
  int  preset_index;
  int  array_mode;              // -2 is the wanted mode
  logic [63:0] inject_bits;     // perr bits forced high, one a reference edge
  int  inject_len;
  int  inject_pos;
  logic perr_block;             // perr forced high while set
  int  presets_seen;

  // STATE
  real v, vc1, f_band, t_last, t_up, t_dn, t_cp_on, t_running;
  logic up, dn, long_pulse, running, perr_flag;
  int  mode_epoch;
  // controls as applied over the last interval
  logic bias_q, hold_q, cp_q;
  logic [1:0] sel_q;
  logic [2:0] icp_q;
  logic [3:0] band_q;

  // $realtime comes back rounded to whole ns in a return expression (seen in Verilator 5.046); a variable keeps it.
  function automatic real now_s();
    real t;
    t = $realtime;
    return t * 1e-9;
  endfunction

  function automatic real hold_target(input logic [1:0] sel);
    return (sel == 2'b01) ? v_a : (sel == 2'b10) ? v_b : v_mid;
  endfunction

  function automatic real f_osc();
    real f;
    f = f_band * f_scale * (1.0 + kvco_scale * kvco / band_f[lock_band] * (v - v_mid));
    return (f < F_MIN) ? F_MIN : f;
  endfunction

  // sampler: ring B at ring A's edge and 60 degrees earlier; mode m puts B 168 + 72 m degrees ahead
  function automatic logic [1:0] sampler(input int m);
    int theta, early;
    theta = ((168 + 72 * m) % 360 + 360) % 360;
    early = (theta + 300) % 360;
    return {early < 180, theta < 180};
  endfunction

  task automatic reset_state(input int s);
    load_set(s);
    f_scale = 1.0;
    kvco_scale = 1.0;
    preset_count = 0;
    preset_index = 0;
    presets_seen = 0;
    array_mode = -2;
    inject_bits = '0;
    inject_len = 0;
    inject_pos = 0;
    perr_block = 1'b0;
    v = 0.0;
    vc1 = 0.0;
    f_band = band_f[band];
    t_last = now_s();
    t_cp_on = t_last;
    t_running = t_last;
    up = 1'b0;
    dn = 1'b0;
    long_pulse = 1'b0;
    mode_epoch++;
    mode = 2'b00;
    bias_q = bias_en;
    hold_q = hold;
    cp_q = cp_en;
    sel_q = hold_sel;
    icp_q = icp;
    band_q = band;
  endtask

  // Advance V_CTRL, C1's plate and the band current to now, under the controls of the interval
  // just ended, then take up the present controls.
  task automatic advance();
    real t, dt, target, decay, i_cp, q, d, d_inf, tau, c_sum;
    t = now_s();
    dt = t - t_last;
    if (dt > 0.0) begin
      f_band = band_f[band_q] + (f_band - band_f[band_q]) * $exp(-dt / band_tau);
      if (!bias_q) begin
        v = 0.0;
        vc1 = 0.0;
      end else if (hold_q) begin
        target = hold_target(sel_q);
        decay = $exp(-dt / HOLD_TAU);
        v = target + (v - target) * decay;
        vc1 = target + (vc1 - target) * decay;
      end else begin
        i_cp = 0.0;
        if (cp_q && t_last - t_cp_on >= PUMP_START)
          i_cp = pfd_gain * icp_a[icp_q] * ((up ? 1.0 : 0.0) - (dn ? 1.0 : 0.0));
        // second-order filter under a constant current: charge, and the R drop decaying
        c_sum = c1_f + c2_f;
        q = c1_f * vc1 + c2_f * v + i_cp * dt;
        tau = r_ohm * c1_f * c2_f / c_sum;
        d_inf = i_cp * r_ohm * c1_f / c_sum;
        d = d_inf + (v - vc1 - d_inf) * $exp(-dt / tau);
        v = (q + c1_f * d) / c_sum;
        vc1 = v - d;
        if (v > V_CEIL) v = V_CEIL;
        if (v < V_FLOOR) v = V_FLOOR;
      end
      t_last = t;
    end
    if (cp_en && !cp_q) t_cp_on = t;
    bias_q = bias_en;
    hold_q = hold;
    cp_q = cp_en;
    sel_q = hold_sel;
    icp_q = icp;
    band_q = band;
    vc_hi = (v > v_hi);
    vc_lo = (v < v_lo);
  endtask

  initial begin
    set_name = "";
    mode_epoch = 0;
    fbclk = 1'b0;
    perr = 1'b0;
    vc_hi = 1'b0;
    vc_lo = 1'b0;
    reset_state(0);
  end

  always @(bias_en or ring_en or band or icp or cp_en or hold or hold_sel) advance();

  // OSCILLATOR AND DIVIDER
  assign running = bias_en && (ring_en == 5'b11111);

  always begin
    if (!running) begin
      fbclk = 1'b0;
      @(posedge running);
    end
    advance();
    #(0.5e9 * N_DIV / f_osc()) fbclk = ~fbclk;
  end

  // PFD: zero-delay reset; perr registered on each reference edge
  always @(posedge refclk) begin
    advance();
    perr_flag = long_pulse || (up && now_s() - t_up > PERR_MIN);
    if (dn) begin
      if (now_s() - t_dn > PERR_MIN) perr_flag = 1'b1;
      dn = 1'b0;
    end else if (!up) begin
      up = 1'b1;
      t_up = now_s();
    end
    long_pulse = 1'b0;
    if (inject_pos < inject_len) begin
      perr_flag = perr_flag | inject_bits[inject_pos];
      inject_pos++;
    end
    perr <= #(PERR_DELAY_NS) (perr_flag | perr_block);
  end

  always @(posedge fbclk) begin
    advance();
    if (up) begin
      if (now_s() - t_up > PERR_MIN) long_pulse = 1'b1;
      up = 1'b0;
    end else if (!dn) begin
      dn = 1'b1;
      t_dn = now_s();
    end
  end

  // +trace_ns=N prints V_CTRL and the PFD every N ns
  initial begin
    real step;
    if ($value$plusargs("trace_ns=%f", step))
      forever begin
        #(step);
        $display("trace %.1f ns v %.4f vc1 %.4f f %.4f GHz up %0d dn %0d perr %0d hold %0d cp %0d band %0d",
                 $realtime, v, vc1, f_osc() / 1e9, up, dn, perr, hold, cp_en, band);
      end
  end

  // ARRAY MODE AND SAMPLER
  always @(posedge running) begin
    array_mode = (preset_index < preset_count) ? preset_modes[preset_index] : -2;
    preset_index++;
    presets_seen++;
    t_running = now_s();
    mode_epoch++;
    mode = 2'b00;
    begin : settle
      int epoch;
      epoch = mode_epoch;
      #(MODE_DELAY_NS);
      if (running && epoch == mode_epoch) mode = sampler(array_mode);
    end
  end

  always @(negedge running) begin
    mode_epoch++;
    mode = 2'b00;
  end

  // the array jumps to another mode while running
  task automatic set_array_mode(input int m);
    array_mode = m;
    if (running && now_s() - t_running >= MODE_DELAY_NS * 1e-9) mode = sampler(m);
  endtask

  task automatic inject(input logic [63:0] bits, input int len);
    inject_bits = bits;
    inject_len = len;
    inject_pos = 0;
  endtask

endmodule
