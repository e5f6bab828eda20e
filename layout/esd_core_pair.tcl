set pair {cell esd_core_pair dp_stripes 14 dn_stripes 7 length 8}
source [file join [file dirname [info script]] esd_pad_pair.tcl]
