# drosq_nauta1 layout: layout/nauta.tcl draws it from spice/drosq_nauta1.spice.
set cell drosq_nauta1
source [file join [file dirname [info script]] nauta.tcl]
