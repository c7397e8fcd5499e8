# Capacitance-only extraction of the drawn core from its GDS, run from build/layout
crashbackups stop
drc off
gds readonly true
gds read qvco_core.gds
load qvco_core
select top cell
expand

# The GDS keeps the port labels but not their port flags.
port makeall

extract do local
extract no resistance
extract do aliases
ext2spice lvs
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice cthresh 0
extract all
ext2spice -o qvco_core.ext.spice
quit -noprompt
