gds read wavstep_int1.gds
load wavstep_int1
# The flat view gives each finger its final nets, and layout/merge_fingers.py joins the fingers.
flatten wavstep_int1_flat
load wavstep_int1_flat
select top cell
# CAPACITANCE ONLY
extract no resistance
extract all
ext2spice lvs
ext2spice cthresh 0
ext2spice -o wavstep_int1_flat.spice
quit -noprompt
