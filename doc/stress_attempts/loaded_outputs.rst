Loaded outputs in th_ctrl
=========================

Change
   A 20 fF cap_cmim on every cell output of the second attempt, to slow the edges into each following cell.

Run
   Stress deck of the whole macro at the typical corner with the row's 1.32 V supply (``signoff sim signoff/sulfur_hold.toml stress --corner tt``, second attempt's netlist with the loads added), and the block run kit_cells with 3 ns edges at tt and -40 C (``signoff sim benches/blocks/blocks.toml kit_cells --corner tt``).

Figures
   stress.kit_max_v 1.555 V inside a dfrbpq_1 (xn5) at a CLK falling edge, 15 mV below the second attempt.
   th_ctrl power rose from 3.45 to 4.67 uW at tt.
   kit_cells: 1.58 V in the dfrbpq_1 and 1.60 V in the dlhq_1 with 3 ns edges at their pins.

Result
   Not kept. The flops' inner nodes are driven by the flops' own clock inverters, so slower edges at their pins do not help, and a standard-cell flow cannot place the loads. The kit's sequential cells overshoot inside by 0.2 to 0.3 V at 1.32 V whatever drives them, which puts the stress row over every device out of reach.
