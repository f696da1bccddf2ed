package ifneeded frlevel 0.1 [list apply {{dir} {
    foreach part {frlevel template cdl corners build extracted size char liberty verilog onepoint bench kit sweep select values compare datasheet temps levels} {
        source [file join $dir $part.tcl]
    }
    package provide frlevel 0.1
}} $dir]
