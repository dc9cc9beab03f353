# the macro's LEF from its GDS: pins from the top cell's labels, obstructions over the rest
gds read ../gds/fibsar.gds
load fibsar
select top cell
port makeall
lef write fibsar -hide
quit -noprompt
