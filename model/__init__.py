"""nagare-spread loop model: oscillator in Verilog-A, divider and pfd in XSPICE, logic via d_cosim."""
