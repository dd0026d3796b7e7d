# ----------------------------------------------------------------------------
# extract.tcl  Magic extraction of one cell with coupling caps
# ----------------------------------------------------------------------------
#
# magic -dnull -noconsole -rcfile RC decks/extract.tcl < /dev/null, from a
# scratch folder, with CELL (cell name), MAG (its .mag file) and OUT (netlist
# written).
#
# A Tcl error in a script given to magic leaves its exit status at 0, so
# every step runs under catch and a failure exits with status 1.

if {[catch {
    set cell $env(CELL)
    set mag  $env(MAG)
    set out  $env(OUT)

    # technology
    if {[tech name] eq "minimum"} {
        error "no technology loaded (check the rc file and PDK_ROOT)"
    }

    # layout
    # load creates an empty cell when the file is missing. Magic locks a .mag it
    # opens, and a second extraction of the cell from another build then finds
    # it locked and reads no cell, so locking is off; the kit is only read.
    if {![file isfile $mag]} {
        error "no such file: $mag"
    }
    locking disable
    load $mag
    if {[cellname list self] ne $cell} {
        error "$mag holds cell [cellname list self], not $cell"
    }

    # extraction
    # Without do local, the .ext files go next to the .mag, into the kit.
    extract do local
    extract all

    # netlist
    ext2spice lvs
    ext2spice cthresh 0
    ext2spice -o $out
} message]} {
    puts stderr "extract.tcl: error: $message"
    exit 1
}
puts "extract.tcl: wrote $out"
exit 0
