// tb_vblock: simulates a gate-level vblock (the routed netlist, with the cells' functional
// models) against a behavioural golden model of its function on random inputs. Prints
// "PASS N vectors" or "FAIL vector K: ..." for the first mismatch.
`timescale 1ns / 1ps
module tb_vblock;
    reg  [7:0] d; reg [2:0] rot, sel; reg [3:0] a, b; reg s; reg [1:0] owner;
    reg  [2:0] ba, bb, bc;
    wire [2:0] q, qn, bus; wire y; wire [3:0] yn; wire [5:0] mx;
    vblock dut (.d(d), .rot(rot), .sel(sel), .a(a), .b(b), .s(s), .owner(owner),
                .ba(ba), .bb(bb), .bc(bc), .q(q), .qn(qn), .y(y), .yn(yn), .bus(bus), .mx(mx));

    // golden model
    wire [15:0] dd = {d, d} << rot;
    wire [7:0] r = dd[15:8];
    wire       gy = r[sel];
    wire [2:0] gbus = owner == 2'd0 ? ba : owner == 2'd1 ? ~bb : ~bc;
    wire [5:0] gmx = {~(s ? r[7] : b[0]), ~(s ? a[0] : r[6]), s ? r[7] : gy, s ? gy : r[6],
                      s ? r[6] : r[7], s ? r[7] : r[6]};
    wire [22:0] got  = {q, qn, y, yn, bus, mx};
    wire [22:0] want = {r[2:0], ~r[5:3], gy, ~(s ? b : a), gbus, gmx};

    integer k, seed;
    initial begin
        seed = 7;
        for (k = 0; k < 4000; k = k + 1) begin
            {d, rot, sel, a, b, s, owner, ba, bb, bc} = {$random(seed), $random(seed)};
            #1;
            if (got !== want) begin
                $display("FAIL vector %0d: d=%h rot=%0d sel=%0d a=%h b=%h s=%b owner=%0d ba=%b bb=%b bc=%b: got %b want %b",
                         k, d, rot, sel, a, b, s, owner, ba, bb, bc, got, want);
                $finish;
            end
        end
        $display("PASS %0d vectors", k);
        $finish;
    end
endmodule
