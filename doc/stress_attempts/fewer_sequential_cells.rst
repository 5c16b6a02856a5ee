Fewer sequential cells in th_ctrl
=================================

Change
   One three-bit gray count runs both the wake phase and the ready delay, so th_ctrl holds five flops and the clock-gate latch in place of seven flops and the latch. PD holds the count's clock high, so that only the synchroniser and the latch see CLK in power-down. Four-input gates were left out of the mapping after an sg13g2_nor4_1 reached 1.722 V in its four-high pmos stack.

Run
   Stress deck of the whole macro at the typical corner with the row's 1.32 V supply (``signoff sim signoff/sulfur_hold.toml stress --corner tt``, commit 82b83f9), and the pd deck at the fast corner and 125 C.

Figures
   stress.kit_max_v 1.570 V in an sg13g2_nand2b_1 (xn1) at a CLK falling edge, 1.556 V inside a flop. With the count's clock held in power-down the design read 1.597 V in an sg13g2_nand2_1 (xn0) at tt.
   Power-down current 4.88 uA, then 3.21 uA with the count's clock held high.

Result
   Kept. The routed netlist of this design reads 1.560 to 1.654 V at the four corners (signoff run of 2026-12-25, th_core extracted), the worst in the sg13g2_nand2_1 x_40_ at cold.
