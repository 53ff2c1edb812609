# tallycheck xschem setup

# load the kit setup
source $env(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc

# add the project symbols
append XSCHEM_LIBRARY_PATH :[file dirname [file normalize [info script]]]

# close the kit's wave viewer port
# Every batch run would otherwise open a listening socket, and parallel runs would race for it.
set bespice_listen_port {}
