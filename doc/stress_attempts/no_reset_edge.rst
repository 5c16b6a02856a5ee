No reset edge in th_ctrl
========================

Change
   th_ctrl as first written cleared its seven sg13g2_dfrbpq_1 flops through RESET_B when PD rose. In this attempt RESET_B was tied to one sg13g2_tiehi, so no reset edge ever switches inside a flop. PD cleared every flop through its D input on the free-running CLK, and pd_force, the wake controls and READY were forced through gates at once.

Run
   Stress deck of the whole macro at the typical corner with the row's 1.32 V supply, schematic blocks (``signoff sim signoff/sulfur_hold.toml stress --corner tt``), before and after the change (source of commit 82b83f9).

Figures
   Before: stress.kit_max_v 1.704 V from drain to source inside a dfrbpq_1 (xn5) as PD rose in track and RESET_B fell.
   After: stress.kit_max_v 1.568 V in the inner stack node of an sg13g2_nor2b_1 (xp2) at a CLK falling edge, 1.548 V inside the flops.
   The function held at tt. The power-down current at the fast corner and 125 C rose from 4.33 to 6.17 uA against the 5 uA row, because each of the seven flops clocked in power-down draws about 0.6 uA.

Result
   Kept in part: the flops keep no reset edge. The stress row stayed unmet, and the power-down current called for the second attempt.
