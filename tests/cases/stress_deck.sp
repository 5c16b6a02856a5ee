* stress case: one pair of devices
.include stress_cells.sp
xdut na nb ng 0 pair
.end
