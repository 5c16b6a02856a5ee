# every port on one edge, next to the cells
set_io_pin_constraint -region left:50-90 -pin_names {clk pd clk_run pd_force wake_short wake_short_b wake_tie ready}
