# ========================================================================
# xschemrc  xschem set-up of the sky130 circuits
# ========================================================================
source $env(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
append XSCHEM_LIBRARY_PATH :[file dirname [info script]]
append XSCHEM_LIBRARY_PATH :[file dirname [info script]]/../common
set top_is_subckt 1
set netlist_type spice
