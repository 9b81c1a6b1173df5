// Bring-up top: tamsel_ctrl and the behavioural analog, with APB and reset from the C++ harness.
`timescale 1ns / 1fs
module tamsel_bringup (
  input  logic        rst_n,
  input  logic        psel,
  input  logic        penable,
  input  logic        pwrite,
  input  logic [4:0]  paddr,
  input  logic [31:0] pwdata,
  output logic [31:0] prdata,
  output logic        pready,
  output logic        pslverr,
  output logic        clk,
  output logic        locked      // dut.locked, for the lock time
);

  localparam real T_REF_NS = 6.4;
  localparam real T_CLK_NS = 12.8;

  import "DPI-C" function void harness_analog(input int set, input int n_sets, input string name);

  logic        refclk = 1'b0;
  wire         fbclk, perr, vc_hi, vc_lo;
  wire  [1:0]  mode;
  wire         bias_en, cp_en, hold;
  wire  [4:0]  ring_en;
  wire  [3:0]  band;
  wire  [2:0]  icp;
  wire  [1:0]  hold_sel;

  tamsel_ctrl dut (.*);
  tamsel_analog ana (.*);

  assign locked = dut.locked;

  // CLOCKS: as the logic bench, clk edges 1.7 ns off the reference's
  always #(T_REF_NS / 2) refclk = ~refclk;

  initial begin
    clk = 1'b0;
    #1.7;
    forever #(T_CLK_NS / 2) clk = ~clk;
  end

  // CASE KNOBS
  // Taken 1 ns in, so that the analog's own initial block has run first.
  initial begin
    int  set, mode_all;
    real x;
    set = 0;
    void'($value$plusargs("set=%d", set));
    #1;
    if (set < 0 || set >= ana.N_SETS) $fatal(1, "set %0d: the analog has sets 0 to %0d", set, ana.N_SETS - 1);
    ana.reset_state(set);
    if ($value$plusargs("f_scale=%f", x)) ana.f_scale = x;
    if ($value$plusargs("top_band_ghz=%f", x)) ana.f_scale = x * 1e9 / ana.band_f[15];
    if ($value$plusargs("bottom_band_ghz=%f", x)) ana.f_scale = x * 1e9 / ana.band_f[0];
    if ($value$plusargs("kvco_scale=%f", x)) ana.kvco_scale = x;
    if ($value$plusargs("preset_mode=%d", mode_all)) begin
      ana.preset_count = 8;
      foreach (ana.preset_modes[i]) ana.preset_modes[i] = mode_all;
    end
    ana.perr_block = $test$plusargs("perr_stuck") ? 1'b1 : 1'b0;
    harness_analog(set, ana.N_SETS, ana.set_name);
  end

endmodule
