# gds.tcl -- writes build GDS of the top cell: env BG_GDS = output path
load bandgap
select top cell
gds write $env(BG_GDS)
quit -noprompt
