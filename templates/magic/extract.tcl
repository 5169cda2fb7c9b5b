tech load {{ tech }} -noprompt
drc off
crashbackups stop
load {{ mag }} -dereference
select top cell

# C-ONLY EXTRACTION
file mkdir conly
extract path conly
extract all
ext2spice lvs
ext2spice cthresh 0
ext2spice -p conly -o {{ cell }}.conly.spice

# RC EXTRACTION
file mkdir rc
extract path rc
extract all
ext2sim labels on
ext2sim -p rc
extresist tolerance {{ tolerance }}
extresist all
ext2spice lvs
ext2spice cthresh 0
ext2spice extresist on
ext2spice -p rc -o {{ cell }}.rc.spice
puts "AXDONE {{ cell }}"
quit -noprompt
