.subckt pair a b g vss
xn a g mid vss sg13_lv_nmos w=1u l=0.13u
xp b g mid b sg13_lv_pmos w=1u l=0.13u
.ends
