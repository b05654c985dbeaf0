# drosq_nauta2 layout: layout/nauta.tcl draws it from spice/drosq_nauta2.spice.
set cell drosq_nauta2
source [file join [file dirname [info script]] nauta.tcl]
