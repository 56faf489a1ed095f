rtl/gelic_regmap_pkg.sv
rtl/sync_bit.sv
rtl/prbs7_gen.sv
rtl/frame_gen.sv
rtl/tx_gearbox.sv
rtl/rx_gearbox.sv
rtl/lane_fifo.sv
rtl/frame_checker.sv
rtl/lane_rx.sv
rtl/lane_deskew.sv
rtl/thermo_decode.sv
rtl/rx_regs.sv
rtl/tx_regs.sv
rtl/gelic_tx.sv
rtl/clock_detect.sv
rtl/offset_cal.sv
rtl/peak_search.sv
rtl/tracker.sv
rtl/train_sequencer.sv
rtl/gelic_rx.sv
