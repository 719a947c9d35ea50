// Known answer for the reset test: one output unknown and one floating at
// every sample, and one more unknown at time zero alone, so the count must
// read exactly twice the samples plus one.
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
    assign strobe = 1'b0;
    assign code = 7'd0;
    assign done = 1'b0;

    initial begin
        tone = 1'bx;
        #0.5 tone = 1'b0;
    end

endmodule
