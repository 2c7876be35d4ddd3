# run from the project's root; the flat copy extracts in 2 s, the hierarchy in about 20 s
crashbackups stop
drc off
cd build/layout
gds read mira_core.gds
load mira_core
select top cell
flatten -dotoplabels mira_core_flat
load mira_core_flat
select top cell

# capacitance only
extract do local
extract no resistance
extract all

# parallel fingers become one instance with M, every capacitor is kept
ext2spice lvs
ext2spice cthresh 0
ext2spice merge conservative
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice -o mira_core_flat.spice
quit -noprompt
