`timescale 1ns/1ps

// Written from SULFUR-HOLD, section Wake, and never from the RTL. Time is counted in falling
// edges of CLK since the last one that saw PD high.
module th_ctrl_model #(
  parameter int SYNC_STAGES = 2,
  parameter int SHORT_PERIODS = 2,
  parameter int OPEN_PERIODS = 1,
  parameter int READY_SAMPLES = 3
) (
  input  logic clk,
  input  logic pd,
  output logic clk_run,
  output logic pd_force,
  output logic wake_short,
  output logic wake_short_b,
  output logic wake_tie,
  output logic ready
);

  localparam int RELEASE = SYNC_STAGES + SHORT_PERIODS + OPEN_PERIODS;
  localparam int READY_EDGE = RELEASE + READY_SAMPLES;

  int   edges = 0;
  logic gate = 1'b0;

  // A PD pulse that no falling edge sees clears nothing, as documented.
  always @(negedge clk) begin
    if (pd)
      edges = 0;
    else if (edges < READY_EDGE)
      edges = edges + 1;
    gate = edges >= RELEASE;
  end

  // the clock runs whole track phases only
  always @(clk)
    clk_run = clk && gate;

  // forced at once while PD is high
  always_comb begin
    pd_force     = pd || edges < RELEASE;
    wake_short   = !pd && edges >= SYNC_STAGES && edges < SYNC_STAGES + SHORT_PERIODS;
    wake_tie     = !pd && edges == SYNC_STAGES + SHORT_PERIODS - 1;
    wake_short_b = !wake_short;
    ready        = !pd && edges >= READY_EDGE;
  end

endmodule
