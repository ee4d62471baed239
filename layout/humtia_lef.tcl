# LEF of the humtia macro from its GDS, run by Magic in build/lef: make build/lef/humtia.lef

gds read ../gds/humtia.gds
load humtia
select top cell
expand

# only the eight pins become ports; the straps' other labels stay plain
set pins {vdd vss en rng0 rng1 vref pd out}
foreach pin $pins {
    findlabel $pin
    port make
}

# -hide keeps each pin's own metal and covers the rest by obstructions
lef write humtia.lef -hide

# findlabel is silent on a missing label, so the LEF is read back
set handle [open humtia.lef]
set text [read $handle]
close $handle
foreach pin $pins {
    if {![regexp "PIN $pin\n" $text]} {
        puts stderr "humtia.lef has no pin $pin"
        exit 1
    }
}
quit -noprompt
