rtl/mash111.sv
