# Embergap xschem setup on top of the IHP SG13G2 kit

# The kit file reads the kit name from PDK and the netlist folder from PWD,
# so we pin the first and fill in the second when make runs without it.
set env(PDK) ihp-sg13g2
if {![info exists env(PWD)]} {
  set env(PWD) [pwd]
}

source $env(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc

# project cells
append XSCHEM_LIBRARY_PATH :[file dirname [file normalize [info script]]]
