# Magic: C-only extraction of kit cells from a GDS library
# KIT_GDS, KIT_CELLS and KIT_OUT come from the environment; run with the sky130A magicrc

gds readonly true
gds read $env(KIT_GDS)

# a load of an absent cell would make an empty one, so stop first
set present [cellname list allcells]
foreach cell $env(KIT_CELLS) {
    if {[lsearch -exact $present $cell] < 0} {
        puts stderr "extract.tcl: $env(KIT_GDS) holds no cell $cell"
        exit 3
    }
}

cd $env(KIT_OUT)
foreach cell $env(KIT_CELLS) {
    load $cell
    select top cell
    extract do local
    extract all

    # lvs style sets cthresh to infinity, so the wiring capacitance is switched back on
    ext2spice lvs
    ext2spice cthresh 0
    ext2spice -o $cell.spice
}
quit -noprompt
