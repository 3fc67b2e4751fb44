# LEF abstract from a block's GDS

set cell_name $env(LEF_CELL)
set gds_path build/gds/$cell_name.gds
set lef_path build/lef/$cell_name.lef

# Remove the old LEF first, so that a failed run leaves none for make to find
file delete -force $lef_path
if {![file isfile $gds_path]} {
    puts "lef: $gds_path is missing"
    quit -noprompt
}

# Read the GDS and find the top cell
gds read $gds_path
if {[lsearch -exact [cellname list allcells] $cell_name] < 0} {
    puts "lef: $gds_path holds no cell $cell_name"
    quit -noprompt
}
load $cell_name
select top cell

# Cover all but the pins with obstructions, so a router sees the block as one piece
file mkdir [file dirname $lef_path]
lef write $lef_path -hide
puts "lef: wrote $lef_path"
quit -noprompt
