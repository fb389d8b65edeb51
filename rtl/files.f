rtl/sync_bits.sv
rtl/reset_sync.sv
rtl/gray_counter.sv
rtl/gray_to_binary.sv
rtl/mash111.sv
rtl/spread_triangle.sv
rtl/spread_setup.sv
rtl/divide_path.sv
rtl/count_gate.sv
rtl/gain_code.sv
rtl/sequencer.sv
rtl/lock_detect.sv
rtl/apb_regs.sv
rtl/cuylo_logic.sv
