# Cell extraction, C only

# Load the copy in this folder
load $cell
select top cell

# Extract devices and capacitance
# The .ext is written to this folder, never beside a layout found on the kit's
# search path.
extract do local
extract no resistance
extract all

# Write the netlist
# The lvs preset turns capacitance off, so cthresh 0 turns it back on.
ext2spice lvs
ext2spice cthresh 0
ext2spice rthresh infinite
ext2spice -o $cell.sp

quit -noprompt
