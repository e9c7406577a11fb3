# the clock root, and with it every clock net behind it
set_cts_config -skip_nets [get_nets CLK]
