# Write one cell's .mag as the GDS that the block merges
set cell $::env(UCTOX_CELL)

cd $::env(UCTOX_MAGDIR)
load $cell
gds write $::env(UCTOX_GDS)
quit -noprompt
