gds read {@GDS@}
load @CELL@

# flatten first, so that the fingers of one device sit in one cell and merge
select top cell
flatten @CELL@_flat
load @CELL@_flat
select top cell

extract all
ext2spice lvs
ext2spice cthresh 0
ext2spice merge conservative
ext2spice -o {@OUT@}
