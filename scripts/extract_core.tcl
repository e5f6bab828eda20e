# Magic batch script, run from the project root by `make extract`: Magic's flat
# extraction of the drawn core with every parasitic capacitance, and the flattened
# geometry of each net of the ESD legs as CIF, which scripts/leg_totals.tcl reads
crashbackups stop
drc off
addpath build/mag
load cavrin_core -dereference
select top cell

extract path build/extract
extract no resistance
extract do aliases
extract all
ext2spice lvs
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice scale off
ext2spice cthresh 0
ext2spice -p build/extract -o build/extract/cavrin_core.magic.spice

# The isolated substrate under each diode pair lies under every point of the pair, and
# a net selection there follows the substrate, so it is erased in the flattened copy.
# The copy is only read for its cuts; the extraction above keeps the pairs isolated.
flatten cavrin_core_flat
load cavrin_core_flat
select top cell
erase isosub
cif ostyle gdsii
foreach net {PAD CORE VDDP VSSP VDDC VSSC VDD VSS} {
    select clear
    if {[catch {goto $net}]} {
        puts stderr "no label $net in cavrin_core"
        exit 1
    }
    lassign [box values] x0 y0 x1 y1
    set x [expr {($x0 + $x1) * 0.0025}]
    set y [expr {($y0 + $y1) * 0.0025}]
    box values ${x}um ${y}um ${x}um ${y}um
    select net
    select save build/extract/net_$net
    load build/extract/net_$net
    cif write build/extract/net_$net
    load cavrin_core_flat
}
quit -noprompt
