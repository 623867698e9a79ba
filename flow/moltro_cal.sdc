# moltro_cal timing constraints

# Ring clock at 185.6 MHz
# Forced ICODE 63 with COARSE high reaches 179.4 MHz at ff_hot, 125 C (top bench, extracted
# core), and at -40 C the ring runs above 185.6 MHz, so those forced codes are not timed there.
# Calibration sets COARSE only where ICODE 48 runs slow.
create_clock -name ring_clk -period 5.39 [get_ports ring_clk]

# Probe clock at 1.2 times the probe's highest PCLK, 160 MHz at any corner, -40 to 125 C and
# 1.75 to 1.85 V, so 192 MHz
create_clock -name probe_clk -period 5.21 [get_ports probe_clk]

# Reference clock, 10 MHz
create_clock -name refclk -period 100.0 [get_ports refclk]

# Separate the three clocks
# Every crossing goes through a two-flop synchroniser, or is the ring's or the probe's count,
# which the REFCLK side reads only after that counter's four-phase acknowledge has fallen and
# the count is held. In forced mode DONE comes from a ring-side flop, and ERR from the ring's
# REFCLK watch, so both reach their pins asynchronous to REFCLK.
set_clock_groups -asynchronous -group [get_clocks ring_clk] -group [get_clocks probe_clk] \
    -group [get_clocks refclk]

# Time the pins against REFCLK
# The pins are asynchronous: the reset and mode pins enter through synchronisers, and the forced
# codes reach the code outputs through a multiplexer. The chip's control logic drives and reads
# them, so 20 % of a REFCLK period on each side stands for its flops and wiring, and a pin-to-pin
# path keeps 60 ns.
set io_delay 20.0
set_input_delay $io_delay -clock refclk [get_ports {rst_n en force_codes icode_in[*] scode_in[*] coarse_in}]
set_output_delay $io_delay -clock refclk [get_ports {icode[*] scode[*] coarse probe_en done err}]

# Derate cells and wires by 5 %
set_timing_derate -early 0.95
set_timing_derate -late 1.05
