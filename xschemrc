# ============================================================================
# xschemrc    Project xschem settings for netlisting the leaf cells
# ============================================================================
set XSCHEM_LIBRARY_PATH {}
append XSCHEM_LIBRARY_PATH :[file dirname [file normalize [info script]]]/cells
append XSCHEM_LIBRARY_PATH :[file dirname [file normalize [info script]]]/cells/devices
append XSCHEM_LIBRARY_PATH :${XSCHEM_SHAREDIR}/xschem_library/devices
set top_is_subckt 1
set spiceprefix 1
if {[info exists env(NETLIST_DIR)]} { set netlist_dir $env(NETLIST_DIR) }
