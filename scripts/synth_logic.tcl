# ladder_ctrl onto sky130_fd_sc_hd at typical, run by make logic from the project root
yosys -import
set liberty $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib

read_liberty -lib $liberty
read_slang rtl/ladder_ctrl.sv
synth -top ladder_ctrl -flatten

# flops first, then the gates; the low-power flow cells are kept out
dfflibmap -liberty $liberty
abc -liberty $liberty -dont_use *lpflow* -dont_use *probe*

# The synchroniser's constant 1 becomes a tie cell, so the transistor netlist and the cosimulated one
# hold exactly the same instances.
hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
opt_clean -purge

# plain instance and net names, the same in both netlists
yosys rename -enumerate -pattern u% t:*
yosys rename -enumerate -pattern n% w:*
check -assert
stat -liberty $liberty

write_verilog -noattr -noexpr build/logic/ladder_ctrl.v
write_json build/logic/ladder_ctrl.json
