* for a deck that converts channel 0 alone: channel 1 at the common mode, ch and pd low
vin1p in1p_source 0 0.6
vin1n in1n_source 0 0.6
vchannel channel 0 0
vpowerdown powerdown 0 0
