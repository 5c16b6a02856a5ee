yosys -import

set liberty $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
set output [expr {[info exists ::env(TH_CTRL_NETLIST)] ? $::env(TH_CTRL_NETLIST) : "build/th_ctrl/th_ctrl.v"}]
file mkdir [file dirname $output]

read_liberty -lib $liberty
read_verilog -sv rtl/th_ctrl.sv
hierarchy -check -top th_ctrl
synth -top th_ctrl -flatten

# smallest cells only
set small {-dont_use *_2 -dont_use *_4 -dont_use *_8 -dont_use *_16}
dfflibmap -liberty $liberty {*}$small

# dfflibmap adds one inverter per flop, so merge them before mapping
opt_merge
opt_clean

# no four-input gates, whose four-high stacks overshoot most on fast edges
abc -liberty $liberty {*}$small -dont_use *4_1
opt_merge
opt_clean -purge

# flops without reset keep RESET_B on one tie cell
hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
opt_clean -purge

check -assert
stat -liberty $liberty
write_verilog -noattr -noexpr $output
