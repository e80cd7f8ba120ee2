# magic batch entry: hierarchical extraction of a routed block
proc setting {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "$name is not set"
    }
    return $::env($name)
}

proc extract_block {} {
    set gds [setting LOAD_GDS]
    set top [setting LOAD_TOP]
    set labels [setting LOAD_LABELS]
    set out [setting LOAD_OUT]

    # the router's via cells are flattened, so that every routing shape is the top cell's own
    gds readonly true
    gds flatglob VIA_*
    gds read $gds
    if {[lsearch -exact [cellname list allcells] $top] < 0} {
        error "$gds has no cell $top"
    }
    load $top

    # the merged GDS names only the block's pins, so the rail nets are named here
    set channel [open $labels]
    set lines [split [read $channel] \n]
    close $channel
    foreach line $lines {
        if {[string trim $line] eq ""} continue
        if {[llength $line] != 4} {
            error "$labels: can't read \"$line\""
        }
        lassign $line net layer x y
        box ${x}um ${y}um ${x}um ${y}um
        label $net c $layer
    }

    extract do capacitance
    extract do coupling
    extract do adjust
    extract all
    ext2spice lvs
    ext2spice cthresh 0
    ext2spice -o $out $top
}

if {[catch extract_block message]} {
    puts stderr "extract failed: $message"
    exit 1
}
quit -noprompt
