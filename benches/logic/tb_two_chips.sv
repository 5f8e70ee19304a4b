// Two-chip testbench top: two rx_logic instances and a controller on one open-drain line.
`timescale 1ps/1ps
module tb_two_chips;
  logic clock_free = 1'b0;
  logic controller_pull = 1'b0;
  logic bc_line;
  logic bc_pull_a, bc_pull_b;
  logic rst_n_a, rst_n_b;                 // left unknown so that the first drive to 0 is a negedge
  logic clock_run_a = 1'b0, clock_run_b = 1'b0;
  logic [19:0] words_a = '0, words_b = '0;
  logic [7:0] reg_addr_a = '0, reg_addr_b = '0;
  logic [15:0] reg_wdata_a = '0, reg_wdata_b = '0;
  logic reg_we_a = 1'b0, reg_we_b = 1'b0;
  logic [90:0] outputs_a, outputs_b;

  // CLOCK
  always #333 clock_free = ~clock_free;

  // BACK CHANNEL
  assign bc_line = ~(bc_pull_a | bc_pull_b | controller_pull);

  chip_slot slot_a (.clock_free, .chip_id(4'd0), .bc_line, .bc_pull(bc_pull_a), .rst_n(rst_n_a),
                    .clock_run(clock_run_a), .words(words_a), .reg_addr(reg_addr_a),
                    .reg_wdata(reg_wdata_a), .reg_we(reg_we_a), .outputs(outputs_a));
  chip_slot slot_b (.clock_free, .chip_id(4'd1), .bc_line, .bc_pull(bc_pull_b), .rst_n(rst_n_b),
                    .clock_run(clock_run_b), .words(words_b), .reg_addr(reg_addr_b),
                    .reg_wdata(reg_wdata_b), .reg_we(reg_we_b), .outputs(outputs_b));
endmodule
