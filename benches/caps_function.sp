* caps function: the function record with sample_caps drawn and every other block as schematic
.include cells/sulfur_hold.sp
.include cells/th_core.sp
.include cells/bootstrap_switch.sp
.include cells/top_switch.sp
.include cells/hold_switch.sp
.include cells/wake_switch.sp
.include cells/clock_gen.sp
.include cells/th_ctrl.sp
.include cells/cmp_input.sp
.include benches/macro.sp
.include benches/function_record.sp
.end
