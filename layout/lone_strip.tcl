# one res_high_po strip of the ladder's width with first metal on both heads, drawn by the kit's
# generator and then extracted from its GDS with the resistance settings of signoff's extraction
# LONE_STRIP_STEP is draw or extract, since a GDS read into the session that wrote it keeps the old cell
drc off
units microns
snap internal

if {$env(LONE_STRIP_STEP) eq "draw"} {
    load lone_strip -force
    set width $env(LONE_STRIP_WIDTH)
    set wname [string map {. p} [format %.2f $width]]
    box values 0um 0um 0um 0um
    set inst [magic::gencell sky130::sky130_fd_pr__res_high_po_$wname strip w $width l 2.0 nx 1 guard 0 full_metal 1]
    select cell $inst
    lassign [box values] x1 y1 x2 y2
    select top cell
    flatten lone_strip_flat
    load lone_strip_flat
    units microns

    # port labels on the first metal of each head
    set cx [expr {($x1 + $x2) / 2.0}]
    set n 1
    foreach {name y} [list head_top [expr {$y2 - 1.08}] head_bottom [expr {$y1 + 1.08}]] {
        box values ${cx}um ${y}um ${cx}um ${y}um
        label $name c metal1
        port make $n
        incr n
    }
    gds write lone_strip.gds
} else {
    gds read lone_strip.gds
    load lone_strip_flat
    select top cell
    expand
    extract do local
    ext2spice lvs
    ext2spice hierarchy off
    ext2spice subcircuit top on
    ext2spice cthresh 0
    extresist simplify off
    port makeall
    extract all
    extresist threshold 0
    extresist tolerance 1e-6
    extresist all
    ext2spice extresist on
    ext2spice -o lone_strip.spice
}
puts "LONE STRIP DONE"
quit -noprompt
