// The six functions of our library, one output each, and the same outputs built from its cells
module six_functions (
    input  wire buffer_in,
    input  wire invert_in,
    input  wire clock_in,
    input  wire nand_a,
    input  wire nand_b,
    input  wire nand_c,
    input  wire a1,
    input  wire a2,
    input  wire b1,
    input  wire b2,
    input  wire c1,
    input  wire c2,
    input  wire mux_a0,
    input  wire mux_a1,
    input  wire mux_select,
    output wire buffered,
    output wire inverted,
    output wire clock_inverted,
    output wire nand_out,
    output wire and_or_invert,
    output wire mux_inverted
);

    assign buffered = buffer_in;
    assign inverted = ~invert_in;
    assign clock_inverted = ~clock_in;
    assign nand_out = ~(nand_a & nand_b & nand_c);
    assign and_or_invert = ~((a1 & a2) | (b1 & b2) | (c1 & c2));
    assign mux_inverted = ~(mux_select ? mux_a1 : mux_a0);

endmodule

// Read after the Liberty, which defines the cells
module six_functions_cells (
    input  wire buffer_in,
    input  wire invert_in,
    input  wire clock_in,
    input  wire nand_a,
    input  wire nand_b,
    input  wire nand_c,
    input  wire a1,
    input  wire a2,
    input  wire b1,
    input  wire b2,
    input  wire c1,
    input  wire c2,
    input  wire mux_a0,
    input  wire mux_a1,
    input  wire mux_select,
    output wire buffered,
    output wire inverted,
    output wire clock_inverted,
    output wire nand_out,
    output wire and_or_invert,
    output wire mux_inverted
);

    sky130_fd_sc_hd__buf_8 buffer (.A(buffer_in), .X(buffered));
    sky130_fd_sc_hd__inv_4 inverter (.A(invert_in), .Y(inverted));
    sky130_fd_sc_hd__clkinv_1 clock_inverter (.A(clock_in), .Y(clock_inverted));
    sky130_fd_sc_hd__nand3_2 nand_gate (.A(nand_a), .B(nand_b), .C(nand_c), .Y(nand_out));
    sky130_fd_sc_hd__a222oi_1 and_or_gate (.A1(a1), .A2(a2), .B1(b1), .B2(b2), .C1(c1), .C2(c2), .Y(and_or_invert));
    sky130_fd_sc_hd__mux2i_2 mux_gate (.A0(mux_a0), .A1(mux_a1), .S(mux_select), .Y(mux_inverted));

endmodule
