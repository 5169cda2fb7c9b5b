// Correlation design: a ripple adder of fa_2, a mux2i_4 bank, an xnor3_1 parity tree and random logic.
module correlate (
    input  [3:0] a,
    input  [3:0] b,
    input        cin,
    input  [3:0] d0,
    input  [3:0] d1,
    input        sel,
    input  [8:0] p,
    input  [7:0] r,
    output [3:0] sum,
    output       cout,
    output [3:0] y,
    output       parity,
    output [3:0] z
);
    wire [4:0] carry;
    wire [2:0] part;

    // ripple adder, kept as written
    assign carry[0] = cin;
    genvar index;
    generate
        for (index = 0; index < 4; index = index + 1) begin : adder
            sky130_fd_sc_hd__fa_2 fa (.A(a[index]), .B(b[index]), .CIN(carry[index]), .SUM(sum[index]),
                                      .COUT(carry[index + 1]));
        end
    endgenerate
    sky130_fd_sc_hd__buf_1 drive (.A(carry[4]), .X(cout));

    // inverting multiplexer bank
    generate
        for (index = 0; index < 4; index = index + 1) begin : bank
            sky130_fd_sc_hd__mux2i_4 mux (.A0(d0[index]), .A1(d1[index]), .S(sel), .Y(y[index]));
        end
    endgenerate

    // parity tree
    sky130_fd_sc_hd__xnor3_1 low (.A(p[0]), .B(p[1]), .C(p[2]), .X(part[0]));
    sky130_fd_sc_hd__xnor3_1 middle (.A(p[3]), .B(p[4]), .C(p[5]), .X(part[1]));
    sky130_fd_sc_hd__xnor3_1 high (.A(p[6]), .B(p[7]), .C(p[8]), .X(part[2]));
    sky130_fd_sc_hd__xnor3_1 top (.A(part[0]), .B(part[1]), .C(part[2]), .X(parity));

    // random logic, some of it behind the carry chain and the parity tree
    assign z[0] = ~(r[0] & r[1] & r[2] & ~r[3]);
    assign z[1] = ~((~r[4] | ~r[5]) & (r[6] | r[7]));
    assign z[2] = ~(carry[4] & ~(sum[3] & parity)) | (r[0] & ~r[5]);
    assign z[3] = ~(y[0] & y[3]) ^ (part[1] | ~r[7]);
endmodule
