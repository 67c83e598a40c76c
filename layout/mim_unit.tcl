# One-unit MIM extraction

set here [pwd]
file mkdir build/mim
cd build/mim

# Draw one cap_mim_m3_1 unit of each drawn size, flatten it and extract it
# with its coupling capacitance, as the core is extracted
foreach size {33.65 33.8 32 10} {
    set name mim_[string map {. p} $size]
    load $name -force
    box 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 unit w $size l $size wmax 40 lmax 40
    select top cell
    expand
    flatten ${name}_flat
    load ${name}_flat
    extract do local
    extract no resistance
    extract all
    ext2spice lvs
    ext2spice cthresh 0
    ext2spice -o $name.spice
}
cd $here
quit -noprompt
