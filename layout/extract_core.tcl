# ------------------------------------------------------------------------------
# extract_core.tcl        Magic extraction of the drawn core
# ------------------------------------------------------------------------------
# Run from the project's root by make (target extract), with CELLS, GDS_DIR and
# OUT_DIR in the environment. Capacitance only: the drawn cells are simulated
# with their wiring capacitance, as sign-off's own extraction of them is.

set root [pwd]
set gds_dir [file join $root $::env(GDS_DIR)]
set out_dir [file join $root $::env(OUT_DIR)]
file mkdir $out_dir

# .ext files land in the working folder
cd $out_dir

foreach cell $::env(CELLS) {
    gds read [file join $gds_dir $cell.gds]
    load $cell
    select top cell

    extract style ngspice()
    extract do capacitance
    extract do coupling
    extract no resistance
    extract all

    ext2spice format ngspice
    ext2spice hierarchy off
    ext2spice scale off
    ext2spice cthresh 0
    ext2spice subcircuit top on
    ext2spice -o [file join $out_dir $cell.magic.spice]
}
quit -noprompt
