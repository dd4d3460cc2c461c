# Pelbuck power stage extraction with merged fingers

# Run from the project root with the kit's magicrc. Capacitance only, as signoff extracts; parallel
# fingers that share all their nets become one device with m, which cuts the simulation cost.
set root [pwd]
crashbackups stop
drc off
gds read $root/build/gds/powerstage.gds
load powerstage
select top cell
expand
cd $root/build/extracted/merged
puts "merged: extracting"
extract do local
extract no resistance
extract do aliases
extract all
ext2spice lvs
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice cthresh 0
ext2spice merge conservative
ext2spice -o powerstage_raw.spice

puts "merged: wrote build/extracted/merged/powerstage_raw.spice"
quit -noprompt
