// Written for tests/test_liberty_limits.py: one a222oi_1 between ports, its load set on y by the test.
module limits_a222oi (input a1, a2, b1, b2, c1, c2, output y);
    sky130_fd_sc_hd__a222oi_1 gate (.A1(a1), .A2(a2), .B1(b1), .B2(b2), .C1(c1), .C2(c2), .Y(y));
endmodule
