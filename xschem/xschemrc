# Project xschemrc: the kit's settings, then this folder (block symbols and
# transistor schematics), beh/ (behavioural views) and tb/ (bench models).
if {![info exists env(PDK_ROOT)] || ![info exists env(PDK)]} {
  puts stderr "xschemrc: PDK_ROOT and PDK must be set (for example PDK_ROOT=/opt/pdk PDK=sky130A)"
  exit 1
}
source $env(PDK_ROOT)/$env(PDK)/libs.tech/xschem/xschemrc
set PROJECT_XSCHEM [file dirname [file normalize [info script]]]
append XSCHEM_LIBRARY_PATH :$PROJECT_XSCHEM :$PROJECT_XSCHEM/tb
