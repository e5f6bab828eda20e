# Magic batch script, run from the project root by `make extract`: Magic's flat
# extraction of the drawn core with every parasitic capacitance, and its flattened
# geometry as CIF, which scripts/leg_totals.tcl reads
crashbackups stop
drc off
addpath build/mag
load cavrin_core -dereference
select top cell

extract path build/extract
extract all
ext2spice lvs
ext2spice hierarchy off
ext2spice cthresh 0
ext2spice -p build/extract -o build/extract/cavrin_core.magic.spice

flatten cavrin_core_flat
load cavrin_core_flat
cif ostyle gdsii
cif write build/extract/cavrin_core
quit -noprompt
