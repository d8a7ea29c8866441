# Yosys script: maps rtl/tm_ctrl.sv onto sky130_fd_sc_hd for the gate netlist that
# ngspice simulates on transistors (synth/spice_writer.py turns it into SPICE).
# Run from the project root:  TMPDIR=/tmp LIB=<liberty> OUT=<dir> yosys -c synth/tm_ctrl.tcl
yosys -import
set lib $::env(LIB)
set out $::env(OUT)

read_liberty -lib $lib
read_slang rtl/tm_ctrl.sv --top tm_ctrl
synth -top tm_ctrl -flatten
# Async-reset flip-flops from the kit (dfrtp); dfflegalize inside dfflibmap fits them.
dfflibmap -liberty $lib -dont_use *lpflow* -dont_use *probe*
opt_clean
abc -liberty $lib -dont_use *lpflow* -dont_use *probe*
opt_clean -purge
# Constants from tie cells (conb_1), one per constant bit.
hilomap -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
# A port driven straight from another port or net gets a buffer, so that SPICE sees a cell.
insbuf -buf sky130_fd_sc_hd__buf_1 A X
opt_clean -purge
check -assert
tee -o $out/tm_ctrl.stat stat -liberty $lib
write_json $out/tm_ctrl.json
write_verilog -noattr -noexpr -nohex -nodec $out/tm_ctrl.v
