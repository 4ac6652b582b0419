# ----------------------------------------------------------------------
# lvs_setup.tcl  netgen setup, the kit's plus resistor naming
# ----------------------------------------------------------------------

source $::env(PDK_ROOT)/sky130A/libs.tech/netgen/sky130A_setup.tcl

# Magic names a drawn res_high_po after its width, and gives it no W.
# The schematic uses the generic name with W=1.41, which the name implies.
equate classes "-circuit1 sky130_fd_pr__res_high_po_1p41" "-circuit2 sky130_fd_pr__res_high_po"
property "-circuit2 sky130_fd_pr__res_high_po" delete W
