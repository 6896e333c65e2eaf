// Written for tests/test_liberty_limits.py: clkinv_1 drives inv_4 A through the net "line",
// whose ten RC sections are in limits_rc_net.spef.txt.
module limits_rc_net (input in, output out);
    wire line;
    sky130_fd_sc_hd__clkinv_1 driver (.A(in), .Y(line));
    sky130_fd_sc_hd__inv_4 receiver (.A(line), .Y(out));
endmodule
