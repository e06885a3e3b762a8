# xschemrc -- the kit's settings, then one block's views: its folder of cell
# symbols and transistor schematics, and its tb/ (bench models).  The block's
# xschem folder is env XSCHEM_BLOCK (set by tcl/netlist.tcl), else the folder
# xschem is started in:
#   cd blocks/<block>/xschem && xschem --rcfile ../../../tcl/xschemrc <cell>.sch
if {![info exists env(PDK_ROOT)] || ![info exists env(PDK)]} {
  puts stderr "xschemrc: PDK_ROOT and PDK must be set (for example PDK_ROOT=/opt/pdk PDK=sky130A)"
  exit 1
}
source $env(PDK_ROOT)/$env(PDK)/libs.tech/xschem/xschemrc
if {[info exists env(XSCHEM_BLOCK)]} { set PROJECT_XSCHEM $env(XSCHEM_BLOCK) } else { set PROJECT_XSCHEM [pwd] }
append XSCHEM_LIBRARY_PATH :$PROJECT_XSCHEM :$PROJECT_XSCHEM/tb
