# Magic's own generator for the OTA's nulling resistor, written to the folder given as the first argument
set folder [lindex $argv end]
load res_high_po_0p69 -force
set p [sky130::sky130_fd_pr__res_high_po_0p69_defaults]
dict set p l 20
dict set p guard 0
sky130::sky130_fd_pr__res_high_po_0p69_draw $p
gds write $folder/res_high_po_0p69.gds
quit -noprompt
