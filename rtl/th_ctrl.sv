module th_ctrl (
  input  logic clk,
  input  logic pd,
  output logic clk_run,
  output logic pd_force,
  output logic wake_short,
  output logic wake_short_b,
  output logic wake_tie,
  output logic ready
);

  logic       pd_n;
  logic [1:0] sync;
  logic       awake;
  logic [1:0] wake;
  logic       run;
  logic       enable;
  logic [2:0] count;

  assign pd_n = ~pd;

  // pd release, sampled on the sampling edge
  // the d input is pd_n rather than a constant so that no tie cell is mapped
  always_ff @(negedge clk or posedge pd)
    if (pd) sync <= '0;
    else    sync <= {sync[0], pd_n};

  assign awake = sync[1];

  // wake count, one period a state: short, short and tie, all open, run
  // gray code, so each decoded control changes with a single flop and never glitches
  always_ff @(negedge clk or posedge pd)
    if (pd) wake <= '0;
    else    wake <= {wake[1] | wake[0], awake & ~wake[1]};

  assign wake_short   = awake & ~wake[1];
  assign wake_short_b = ~wake_short;
  assign wake_tie     = wake[0] & ~wake[1];
  assign run          = wake[1] & ~wake[0];

  // clock gate
  // run only changes at a falling edge, half a period before the latch closes
  always_latch
    if (!clk) enable = run;

  assign clk_run  = clk & enable;
  assign pd_force = ~(pd_n & enable);

  // ready after the third sample
  always_ff @(negedge clk_run or posedge pd)
    if (pd) count <= '0;
    else    count <= {count[1:0], pd_n};

  assign ready = count[2];

endmodule
