// Clock gate for a group of registers: the kit's integrated gate in synthesis, its latch and AND
// in simulation. enable passes while clk is low, so it acts on the next rising edge.
module catwalk_clock_gate (
    input  logic clk,
    input  logic enable,
    output logic gated
);

`ifdef SYNTHESIS
  sky130_fd_sc_hd__dlclkp_1 kit_gate (
      .CLK (clk),
      .GATE(enable),
      .GCLK(gated)
  );
`else
  logic enable_latched;

  always_latch if (!clk) enable_latched = enable;

  assign gated = clk && enable_latched;
`endif

endmodule
