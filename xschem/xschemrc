# kit setup first, then the project's own symbols
# xschem shows nothing that this file prints, so an unset PDK_ROOT only exits here,
# and the Makefile names it.
if {![info exists env(PDK_ROOT)] || $env(PDK_ROOT) eq {}} {
  exit 1
}
source $env(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
append XSCHEM_LIBRARY_PATH :[file dirname [file normalize [info script]]]
