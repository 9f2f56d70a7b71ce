create_clock -name CLK -period 10 [get_ports CLK]
create_clock -name CLKD -period 10 -waveform {0.4 5.4} [get_ports CLKD]
set_input_delay 0 -clock CLK [get_ports DIN]
