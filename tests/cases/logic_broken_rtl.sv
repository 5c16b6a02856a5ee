module th_ctrl (
  input  logic clk,
  input  logic pd,
  output logic clk_run
  assign clk_run = clk & ~pd;
endmodule
