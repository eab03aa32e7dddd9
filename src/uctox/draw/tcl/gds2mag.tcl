# Read one generated cell's GDS and save it as a .mag with ports in schematic order
set cell $::env(UCTOX_CELL)
set gds $::env(UCTOX_GDS)
set outdir $::env(UCTOX_MAGDIR)

# Keep the drawn marker and implant bands as mask hints, so the GDS that Magic
# writes back still reaches the prBoundary.
gds maskhints yes
gds flatten yes
gds readonly false
gds read $gds
load $cell
box values 0 0 0 0

set index 1
foreach entry $::env(UCTOX_PORTS) {
    lassign [split $entry :] name direction use
    port $name index $index
    port $name class $direction
    port $name use $use
    incr index
}
property LEFclass $::env(UCTOX_LEFCLASS)
property LEFsite $::env(UCTOX_SITE)
property LEFsymmetry $::env(UCTOX_SYMMETRY)

# An edited cell is saved with the current time, so save once, then fix the
# timestamp and save the unchanged cell again.
cd $outdir
save $cell
cellname timestamp $cell $::env(UCTOX_TIMESTAMP)
save $cell
quit -noprompt
