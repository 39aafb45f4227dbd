# Runs in the folder of one mapped design, which holds cells.lib and mapped.v
read_liberty cells.lib
read_verilog mapped.v
link_design top
