// Known answer for the reset test: one output unknown and one floating, so
// the count must read exactly 2.
module reset_stub (
    input  logic       clk,
    input  logic       en,
    input  logic       cmp,
    output logic       cal,
    output logic       settle,
    output logic       tone,
    output logic       strobe,
    output logic [6:0] code,
    output logic       done
);

    assign cal = 1'bx;
    assign settle = 1'bz;
    assign tone = 1'b0;
    assign strobe = 1'b0;
    assign code = 7'd0;
    assign done = 1'b0;

endmodule
