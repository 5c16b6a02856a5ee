* function: eight-level staircase after ready, held gain and hold common mode
.include cells/sulfur_hold.sp
.include benches/macro.sp
.include benches/function_record.sp
.end
