# KIT
# PDK may be left pointing at another kit by the shell, and the kit rc takes
# its paths from it, so both variables are set here.
if {![info exists env(PDK_ROOT)] || $env(PDK_ROOT) eq {}} {
  set env(PDK_ROOT) /opt/pdk
}
set env(PDK) ihp-sg13g2
source $env(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc

# PROJECT CELLS
append XSCHEM_LIBRARY_PATH :[file dirname [file normalize [info script]]]
