* core function: the function record with th_core drawn and every other block as schematic
.include cells/sulfur_hold.sp
.include cells/sample_caps.sp
.include cells/wake_switch.sp
.include cells/clock_gen.sp
.include cells/th_ctrl.sp
.include cells/cmp_input.sp
.include benches/macro.sp
.include benches/function_record.sp
.end
