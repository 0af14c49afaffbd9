# KIT SETTINGS
if {![info exists env(PDK_ROOT)]} {
  set env(PDK_ROOT) /opt/pdk
}
source $env(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc

# PROJECT SYMBOLS
# The cmbias symbol is generated, so build/xschem exists only after `make views`.
append XSCHEM_LIBRARY_PATH :[file dirname [file normalize [info script]]]/build/xschem
