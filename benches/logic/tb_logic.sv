// Single-chip testbench top: one rx_logic, a gated word clock and the back-channel line.
`timescale 1ps/1ps
module tb_logic;
  logic clock_free = 1'b0;
  logic controller_pull = 1'b0;
  logic bc_line, bc_pull;
  logic rst_n;                            // left unknown so that the first drive to 0 is a negedge
  logic clock_run = 1'b0;
  logic [19:0] words = '0;                // {mon, eo, ee, do_, de}
  logic [7:0] reg_addr = '0;
  logic [15:0] reg_wdata = '0;
  logic reg_we = 1'b0;
  logic [90:0] outputs;

  // CLOCK
  always #333 clock_free = ~clock_free;

  // BACK CHANNEL
  assign bc_line = ~(bc_pull | controller_pull);

  chip_slot slot (.clock_free, .chip_id(4'd0), .bc_line, .bc_pull, .rst_n, .clock_run, .words,
                  .reg_addr, .reg_wdata, .reg_we, .outputs);
endmodule
