# ==============================================================================
# window_row.tcl            flat extraction of the row of windows
# ==============================================================================
crashbackups stop
drc off
gds read build/layout/row/row.gds
load row
select top cell
cd build/layout/row
extract do local
extract no resistance
extract all
ext2spice lvs
ext2spice hierarchy off
ext2spice cthresh 0
ext2spice -o row.spice
quit -noprompt
