# Magic batch: load a drawn cell and save it, so Magic records the subcell boxes and timestamps.
cd $env(ULX_DIR)
addpath $env(ULX_DIR)
load $env(ULX_CELL)
select top cell
save $env(ULX_CELL)
quit -noprompt
