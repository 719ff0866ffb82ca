`timescale 1ns / 1ps

// Reset test: every input driven through reset, then every output must be known
module logic_reset_tb;

  logic clk_ref = 1'b0, clk_div = 1'b0, rst_n = 1'b0;
  logic [4:0] n_div = 5'd16;
  logic guard = 1'b1, slip = 1'b0;
  logic [3:0] band;
  logic [4:0] ip_code, ii_code, divider_n;
  logic bias_fast, guard_en, guard_clr, preset, pfd_en, hold, clk_en, lock, ref_lost, cal_fail;

  catwalk_ctrl dut (.*);

  always #10 clk_ref = ~clk_ref;
  always #7.3 clk_div = ~clk_div;

  function automatic int unknown(input logic [31:0] value, input int width);
    for (int i = 0; i < width; i++) if ($isunknown(value[i])) return 1;
    return 0;
  endfunction

  int outputs_unknown;

  initial begin
    // inputs move while reset is held
    #50 slip = 1'b1;
    #5 slip = 1'b0;
    #20 n_div = 5'd10;
    #20 n_div = 5'd13;
    #40 guard = 1'b0;
    #60 rst_n = 1'b1;

    // guard_clr must be high in reset, since the PFD's guard latch has no power-up state
    $display("guard_clr_in_reset = %0d", guard_clr === 1'b1);
    $display("bias_fast_in_reset = %0d", bias_fast === 1'b1);

    #400;
    outputs_unknown = unknown(band, 4) + unknown(ip_code, 5) + unknown(ii_code, 5) + unknown(divider_n, 5)
        + unknown(bias_fast, 1) + unknown(guard_en, 1) + unknown(guard_clr, 1) + unknown(preset, 1)
        + unknown(pfd_en, 1) + unknown(hold, 1) + unknown(clk_en, 1) + unknown(lock, 1) + unknown(ref_lost, 1)
        + unknown(cal_fail, 1);
    $display("unknown_outputs = %0d", outputs_unknown);
    $finish;
  end

endmodule
