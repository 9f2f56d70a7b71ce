create_clock -name CLK -period 10 [get_ports {CLK CLKD}]
set_clock_latency -source 0.4 [get_ports CLKD]
set_input_delay 0 -clock CLK [get_ports DIN]
