# Magic stream-out of one cell

# read the job from the environment
set name $::env(SABLE_XOR_CELL)
set mag_dir $::env(SABLE_XOR_MAG_DIR)
set gds_path $::env(SABLE_XOR_GDS)

# Put the package's folder ahead of the kit's libraries, so that a kit cell of the same name never stands in.
path search "$mag_dir [path search]"

# load and stream out
load $name
gds write $gds_path
puts "sable-xor: wrote $gds_path"
quit -noprompt
