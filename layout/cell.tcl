# Magic helpers for the cell scripts

# Paint a layer over a box given in microns
proc rect {layer x0 y0 x1 y1} {
    box ${x0}um ${y0}um ${x1}um ${y1}um
    paint $layer
}

# Label a port on metal in the top cell
proc label_port {name layer x0 y0 x1 y1 index} {
    box ${x0}um ${y0}um ${x1}um ${y1}um
    label $name center $layer
    port make $index
}

# Run Magic's DRC on the whole cell and write its GDS into the working folder
proc finish_cell {name} {
    drc on
    select top cell
    drc check
    drc catchup
    set errors [drc listall why]
    puts "$name: [llength $errors] drc rule groups"
    foreach {why boxes} $errors {
        puts "$name drc: $why, [llength $boxes] at [lindex $boxes 0]"
    }
    gds write $name.gds
    puts "$name: wrote [pwd]/$name.gds"
}
