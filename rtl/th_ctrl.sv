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
  logic       count_clk;
  logic       pd_gate;
  logic [2:0] state;
  logic       run;
  logic       enable;

  assign pd_n = ~pd;

  // The flops have no reset, so no RESET_B ever switches inside the kit's flops. PD forces
  // every output through gates at once, and clock edges clear the flops.

  // pd release, sampled on the sampling edge
  always_ff @(negedge clk)
    sync <= {sync[0], pd_n} & {2{pd_n}};

  assign awake = sync[1];

  // One gray count, one period a state, runs the wake and the ready delay: short, short and
  // tie, all open, then run for three samples before ready. Each decoded output changes with
  // a single flop, so none can glitch.
  // PD holds the count's clock high, since every flop clocked in power-down draws about
  // 0.6 uA at the fast corner and 125 C. The count is cleared by the edges that come after
  // PD falls and before awake rises, and every output is gated by awake meanwhile.
  // PD reaches the gate through a latch that is shut while CLK is low, so a PD pulse inside
  // a hold phase gives the count no edge of its own.
  always_latch
    if (clk) pd_gate = pd;

  assign count_clk = clk | pd_gate;

  always_ff @(negedge count_clk)
    state <= {state[2] | (state[1] & ~state[0]),
              (~state[2] & state[0]) | (state[1] & ~state[0]),
              ~state[1] | state[2]} & {3{awake}};

  assign wake_short   = awake & ~state[1] & ~state[2] & pd_n;
  assign wake_short_b = ~wake_short;
  assign wake_tie     = awake & state[0] & ~state[1] & ~state[2] & pd_n;
  assign run          = awake & (state[2] | (state[1] & ~state[0]));
  assign ready        = awake & state[2] & state[0] & ~state[1] & pd_n;

  // clock gate
  // run only changes at a falling edge, half a period before the latch closes
  always_latch
    if (!clk) enable = run;

  assign clk_run  = clk & enable;
  assign pd_force = ~(pd_n & enable);

endmodule
