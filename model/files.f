model/gelic_env.sv
model/gelic_params.sv
model/gelic_channel.sv
model/tx_serialiser.sv
model/coil_driver.sv
model/tx_lane.sv
model/coils.sv
model/preamp.sv
model/ac_couple.sv
model/slicer.sv
model/demux.sv
model/rx_divider.sv
model/delay_line.sv
model/clock_buffer.sv
model/limiter.sv
model/replica_ring.sv
model/rx_lane.sv
model/rx_clock.sv
model/gelic_analog.sv
model/gelic_model.sv
