# Capacitance-only extraction of the drawn core from its GDS, run from build/layout
crashbackups stop
drc off
gds readonly true
gds read qvco_core.gds
load qvco_core

# The GDS keeps the port labels but not their port flags. Extracted cell by cell, the I and Q
# tank nodes came out up to 1.5 fF apart, so the core is flattened first.
select top cell
port makeall
flatten qvco_core_flat
load qvco_core_flat
select top cell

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
