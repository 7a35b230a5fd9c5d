# flat rc extraction of one cell of a GDS: every labelled net but the supplies gets its resistance network,
# unsimplified, and every net its capacitance to the substrate and to the other nets
crashbackups stop
drc off
gds read $gds
load $cell
flatten flat
load flat
select top cell
extract do local
extract do aliases
extract all
ext2spice lvs
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice cthresh 0
extresist tolerance 1e-6
extresist threshold 0
extresist simplify off
foreach net $supplies { extresist ignore $net }
extresist all
ext2spice extresist on
ext2spice -o $out
quit -noprompt
