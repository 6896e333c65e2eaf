// Written for tests/test_yosys_dont_use.py: the function of a222oi_1 and nothing else.
module and_or_invert (input a1, a2, b1, b2, c1, c2, output y);
    assign y = ~((a1 & a2) | (b1 & b2) | (c1 & c2));
endmodule
