// Techmap of yosys's simple gates onto the vetrama mux/inverter cells.
// MUXCELL (-D MUXCELL=...) names the non-inverting 2:1 mux cell used in the module being
// mapped (vetrama__mux2_1 or vetrama__mux2t_1). Constants are left as 1'b0/1'b1 for hilomap
// (tie cell vetrama__conb_1).
`ifndef MUXCELL
`define MUXCELL vetrama__mux2_1
`endif

module \$_NOT_ (input A, output Y);
    vetrama__inv_1 _TECHMAP_REPLACE_ (.A(A), .Y(Y));
endmodule
module \$_BUF_ (input A, output Y);
    vetrama__buf_1 _TECHMAP_REPLACE_ (.A(A), .X(Y));
endmodule
// Y = S ? B : A
module \$_MUX_ (input A, input B, input S, output Y);
    `MUXCELL _TECHMAP_REPLACE_ (.A0(A), .A1(B), .S(S), .X(Y));
endmodule
// Y = !(S ? B : A)
module \$_NMUX_ (input A, input B, input S, output Y);
    vetrama__mux2i_1 _TECHMAP_REPLACE_ (.A0(A), .A1(B), .S(S), .Y(Y));
endmodule
// A & B = A ? B : 0
module \$_AND_ (input A, input B, output Y);
    `MUXCELL _TECHMAP_REPLACE_ (.A0(1'b0), .A1(B), .S(A), .X(Y));
endmodule
// !(A & B) = !(A ? B : 0)
module \$_NAND_ (input A, input B, output Y);
    vetrama__mux2i_1 _TECHMAP_REPLACE_ (.A0(1'b0), .A1(B), .S(A), .Y(Y));
endmodule
// A | B = A ? 1 : B
module \$_OR_ (input A, input B, output Y);
    `MUXCELL _TECHMAP_REPLACE_ (.A0(B), .A1(1'b1), .S(A), .X(Y));
endmodule
// !(A | B) = !(A ? 1 : B)
module \$_NOR_ (input A, input B, output Y);
    vetrama__mux2i_1 _TECHMAP_REPLACE_ (.A0(B), .A1(1'b1), .S(A), .Y(Y));
endmodule
// A & !B = B ? 0 : A
module \$_ANDNOT_ (input A, input B, output Y);
    `MUXCELL _TECHMAP_REPLACE_ (.A0(A), .A1(1'b0), .S(B), .X(Y));
endmodule
// A | !B = B ? A : 1
module \$_ORNOT_ (input A, input B, output Y);
    `MUXCELL _TECHMAP_REPLACE_ (.A0(1'b1), .A1(A), .S(B), .X(Y));
endmodule
// A ^ B = !(A ? !B : B) inverted twice: A ? !B : B
module \$_XOR_ (input A, input B, output Y);
    wire nb;
    vetrama__inv_1 inv (.A(B), .Y(nb));
    `MUXCELL mux (.A0(B), .A1(nb), .S(A), .X(Y));
endmodule
// !(A ^ B) = !(A ? !B : B)
module \$_XNOR_ (input A, input B, output Y);
    wire nb;
    vetrama__inv_1 inv (.A(B), .Y(nb));
    vetrama__mux2i_1 mux (.A0(B), .A1(nb), .S(A), .Y(Y));
endmodule
