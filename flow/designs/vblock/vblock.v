// vblock: the block that uses every vetrama logic cell (issue 7).
// - vrot: an 8-bit barrel rotator (3 stages of 2:1 muxes), mapped onto vetrama__mux2_1;
// - vtree: an 8:1 mux tree on the rotated word, mapped onto vetrama__mux2t_1;
// - vmuxi: a 4-bit inverting 2:1 mux, mapped onto vetrama__mux2i_1;
// - vbus: a 3-bit shared bus, bit k driven by ebufn, einvp and einvn of drive 2^k, whose
//   owner decoder is mapped onto muxes and tie cells (conb_1);
// - output stages instantiated by hand: buf_1/2/4, inv_1/2/4 and the _2/_4 muxes.
// Functions: q = rotl(d, rot) (bits 5..3 inverted: qn), y = rotl(d, rot)[sel],
// yn = ~(s ? b : a), bus = owner==0 ? ba : owner==1 ? ~bb : ~bc, mx as documented below.
module vblock (
    input  [7:0] d,
    input  [2:0] rot,
    input  [2:0] sel,
    input  [3:0] a,
    input  [3:0] b,
    input        s,
    input  [1:0] owner,
    input  [2:0] ba,
    input  [2:0] bb,
    input  [2:0] bc,
    output [2:0] q,
    output [2:0] qn,
    output       y,
    output [3:0] yn,
    output [2:0] bus,
    output [5:0] mx
);
    wire [7:0] r;
    wire y_tree;
    vrot  u_rot  (.d(d), .rot(rot), .r(r));
    vtree u_tree (.r(r), .sel(sel), .y(y_tree));
    vmuxi u_muxi (.a(a), .b(b), .s(s), .yn(yn));
    vbus  u_bus  (.owner(owner), .ba(ba), .bb(bb), .bc(bc), .bus(bus));

    // q = r[2:0] through buffers of each drive, qn = ~r[5:3] through inverters of each drive
    vetrama__buf_1 u_q0 (.A(r[0]), .X(q[0]));
    vetrama__buf_2 u_q1 (.A(r[1]), .X(q[1]));
    vetrama__buf_4 u_q2 (.A(r[2]), .X(q[2]));
    vetrama__inv_1 u_qn0 (.A(r[3]), .Y(qn[0]));
    vetrama__inv_2 u_qn1 (.A(r[4]), .Y(qn[1]));
    vetrama__inv_4 u_qn2 (.A(r[5]), .Y(qn[2]));
    assign y = y_tree;

    // mx: r[6]/r[7] selected by s through the _2 and _4 muxes of each kind
    vetrama__mux2_2  u_mx0 (.A0(r[6]), .A1(r[7]), .S(s), .X(mx[0]));
    vetrama__mux2_4  u_mx1 (.A0(r[7]), .A1(r[6]), .S(s), .X(mx[1]));
    vetrama__mux2t_2 u_mx2 (.A0(r[6]), .A1(y_tree), .S(s), .X(mx[2]));
    vetrama__mux2t_4 u_mx3 (.A0(y_tree), .A1(r[7]), .S(s), .X(mx[3]));
    vetrama__mux2i_2 u_mx4 (.A0(r[6]), .A1(a[0]), .S(s), .Y(mx[4]));
    vetrama__mux2i_4 u_mx5 (.A0(b[0]), .A1(r[7]), .S(s), .Y(mx[5]));
endmodule

// vrot: r = d rotated left by rot.
module vrot (input [7:0] d, input [2:0] rot, output [7:0] r);
    wire [7:0] s1 = rot[0] ? {d[6:0], d[7]} : d;
    wire [7:0] s2 = rot[1] ? {s1[5:0], s1[7:6]} : s1;
    assign r = rot[2] ? {s2[3:0], s2[7:4]} : s2;
endmodule

// vtree: y = r[sel].
module vtree (input [7:0] r, input [2:0] sel, output y);
    assign y = r[sel];
endmodule

// vmuxi: yn = ~(s ? b : a).
module vmuxi (input [3:0] a, input [3:0] b, input s, output [3:0] yn);
    assign yn = ~(s ? b : a);
endmodule

// vbus: a shared tri-state bus; exactly one driver per bit is enabled for every owner
// (0: ebufn drives ba, 1: einvp drives ~bb, 2 and 3: einvn drives ~bc).
module vbus (input [1:0] owner, input [2:0] ba, input [2:0] bb, input [2:0] bc,
             output [2:0] bus);
    wire te_b0 = owner[1] | owner[0];    // ebufn enabled (low) for owner 0
    wire te1   = ~owner[1] & owner[0];   // einvp enabled (high) for owner 1
    wire te_b2 = ~owner[1];              // einvn enabled (low) for owners 2, 3
    vetrama__ebufn_1 u_eb0 (.A(ba[0]), .TE_B(te_b0), .Z(bus[0]));
    vetrama__ebufn_2 u_eb1 (.A(ba[1]), .TE_B(te_b0), .Z(bus[1]));
    vetrama__ebufn_4 u_eb2 (.A(ba[2]), .TE_B(te_b0), .Z(bus[2]));
    vetrama__einvp_1 u_ep0 (.A(bb[0]), .TE(te1), .Z(bus[0]));
    vetrama__einvp_2 u_ep1 (.A(bb[1]), .TE(te1), .Z(bus[1]));
    vetrama__einvp_4 u_ep2 (.A(bb[2]), .TE(te1), .Z(bus[2]));
    vetrama__einvn_1 u_en0 (.A(bc[0]), .TE_B(te_b2), .Z(bus[0]));
    vetrama__einvn_2 u_en1 (.A(bc[1]), .TE_B(te_b2), .Z(bus[1]));
    vetrama__einvn_4 u_en2 (.A(bc[2]), .TE_B(te_b2), .Z(bus[2]));
endmodule
