# no tree: clk reaches six sequential cells and two gates at a 50 ns period, and every buffer on
# its ungated branches would keep switching in power-down, against the 1.5 uA switching share
set_cts_config -skip_nets {clk clk_run}
