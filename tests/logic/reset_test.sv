`timescale 1ns / 1ps

`ifndef DUT
`define DUT lift_control
`endif

module reset_test;

    logic clk = 1'b0;
    logic en = 1'b0;
    logic cmp = 1'bx;

    wire       cal;
    wire       settle;
    wire       tone;
    wire       strobe;
    wire [6:0] code;
    wire       done;

    `DUT dut (
        .clk    (clk),
        .en     (en),
        .cmp    (cmp),
        .cal    (cal),
        .settle (settle),
        .tone   (tone),
        .strobe (strobe),
        .code   (code),
        .done   (done)
    );

    always #125 clk = ~clk;

    // cmp stays unknown, as a comparator that has never been clocked may be
    initial begin
        logic [11:0] outputs;
        int unknown;

        repeat (8) @(posedge clk);
        #60;

        outputs = {cal, settle, tone, strobe, code, done};
        unknown = 0;
        for (int i = 0; i < $bits(outputs); ++i)
            if ($isunknown(outputs[i])) unknown += 1;

        $display("unknown_outputs = %0d", unknown);
        $finish;
    end

endmodule
