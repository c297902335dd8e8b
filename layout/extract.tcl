# ==============================================================================
# extract.tcl   capacitance extraction of the core, parallel fingers merged
# ==============================================================================
# Run by make from build/layout: magic -dnull -noconsole -rcfile sky130A.magicrc
crashbackups stop
drc off
gds read spanstep_core.gds
load spanstep_core
select top cell
expand
port makeall

extract do local
extract no resistance
extract do aliases
extract all

# every finger as its own device, merged afterwards with its summed junctions
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice cthresh 0
ext2spice merge none
ext2spice -o spanstep_core.magic.spice
quit -noprompt
