module sequencer(clk, en, pump_clk);
  input clk;
  wire clk;
  input en;
  wire en;
  output pump_clk;
  wire pump_clk;
  wire _07_;
  sky130_fd_sc_hd__dlclkp_1 root_gate (
    .CLK(clk),
    .GATE(en),
    .GCLK(_07_)
  );
  sky130_fd_sc_hd__dlclkp_1 pump_gate (
    .CLK(_07_),
    .GATE(en),
    .GCLK(pump_clk)
  );
endmodule
