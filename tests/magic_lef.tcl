# Write Magic's own abstract of one .mag, as `lef write -hide` gives it
set cell $::env(UCTOX_CELL)
cd $::env(UCTOX_MAGDIR)
load $cell
lef write $cell -hide
quit -noprompt
