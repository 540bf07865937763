module sequencer(clk, en, pump_clk);
  input clk;
  wire clk;
  input en;
  wire en;
  output pump_clk;
  wire pump_clk;
  wire core_clk;
  sky130_fd_sc_hd__dlclkp_1 root_gate (
    .CLK(clk),
    .GATE(en),
    .GCLK(core_clk)
  );
  sky130_fd_sc_hd__dlclkp_1 pump_gate (
    .CLK(core_clk),
    .GATE(en),
    .GCLK(pump_clk)
  );
endmodule
