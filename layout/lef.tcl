crashbackups stop
drc off
gds readonly true
gds read $env(LEF_GDS)
load $env(LEF_CELL)
select top cell
# Only the labels named on the schematic's subcircuit line become ports, so
# that the probe labels stay inside the obstruction.
readspice $env(LEF_SCHEMATIC)
lef write $env(LEF_CELL) -hide
quit -noprompt
