// One rx_logic with its gated word clock and packed ports for the bench.
`timescale 1ps/1ps
module chip_slot (
  input  logic clock_free,
  input  logic [3:0] chip_id,
  input  logic bc_line,
  output logic bc_pull,
  input  logic rst_n,
  input  logic clock_run,
  input  logic [19:0] words,
  input  logic [7:0] reg_addr,
  input  logic [15:0] reg_wdata,
  input  logic reg_we,
  output logic [90:0] outputs
);
  logic clk1p5, clk750, cal_short;
  logic clock_enable = 1'b0, run_staged = 1'b0;
  logic [15:0] reg_rdata;
  logic [5:0] pi_gray, pq_gray, h_gray, icode;
  logic [5:0] trim_de, trim_do, trim_ee, trim_eo, trim_m;
  logic [6:0] vcode;
  logic [1:0] msel;
  logic [7:0] status;

  // GATED CLOCK
  always @(posedge clock_free) run_staged <= clock_run;
  always @(negedge clock_free) clock_enable <= run_staged;
  assign clk1p5 = clock_free & clock_enable;

  rx_logic dut (
    .clk1p5, .rst_n,
    .de(words[3:0]), .do_(words[7:4]), .ee(words[11:8]), .eo(words[15:12]), .mon(words[19:16]),
    .chip_id, .bc_line, .bc_pull,
    .reg_addr, .reg_wdata, .reg_we, .reg_rdata,
    .pi_gray, .pq_gray, .h_gray, .vcode, .icode,
    .trim_de, .trim_do, .trim_ee, .trim_eo, .trim_m,
    .msel, .cal_short, .clk750, .status
  );

  assign outputs = {bc_line, clk750, reg_rdata, status, bc_pull, cal_short, msel,
                    trim_m, trim_eo, trim_ee, trim_do, trim_de, icode, vcode, h_gray, pq_gray, pi_gray};
endmodule
