# vco: flat capacitance-only extraction of build/layout/vco.gds, every finger its own instance

set outdir [file normalize build/layout]
set gds $outdir/vco.gds
set netlist $outdir/vco_flat.spice

proc main {} {
    global outdir gds netlist
    file delete -force $netlist
    if {![file exists $gds]} {error "$gds is missing"}

    # the .ext files go to their own folder, away from the layout's own vco.mag
    file mkdir $outdir/extract
    cd $outdir/extract
    gds read $gds
    load vco
    select top cell

    # Magic counts some junction areas twice where a node crosses the generators' cells (ring nodes
    # ck and b1 came out 0.87 and 2.32 um2 high), so we extract a flattened copy of the layout.
    cellname rename vco vco_drawn
    flatten vco
    load vco
    select top cell

    # the same settings as signoff's own extraction
    extract do local
    extract no resistance
    extract do aliases
    extract all

    ext2spice lvs
    ext2spice hierarchy off
    ext2spice subcircuit top on
    ext2spice cthresh 0
    ext2spice -o $netlist
    if {![file exists $netlist] || [file size $netlist] == 0} {error "ext2spice wrote no $netlist"}
    puts "vco: extracted to $netlist"
}

if {[catch {main} message]} {
    puts stderr "extract.tcl: $message"
    file delete -force $netlist
    exit 1
}
quit -noprompt
