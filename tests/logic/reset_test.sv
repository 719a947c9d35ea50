`timescale 1ns / 1ps

`ifndef DUT
`define DUT lift_control
`endif

module reset_test;

    logic clk = 1'b0;
    logic en = 1'bx;
    logic cmp = 1'bx;

    wire       cal;
    wire       settle;
    wire       tone;
    wire       strobe;
    wire [6:0] code;
    wire       done;

    int seed = 7;
    int samples = 0;
    int unknown = 0;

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

    task automatic sample();
        logic [11:0] outputs;
        outputs = {cal, settle, tone, strobe, code, done};
        samples += 1;
        for (int i = 0; i < $bits(outputs); ++i)
            if ($isunknown(outputs[i])) unknown += 1;
    endtask

    // every clk edge while en is low, a step after the edge so that the
    // flops have settled
    always @(clk) begin
        #0.001;
        if (en === 1'b0) sample();
    end

    // in between the edges while en is low; the 3 ns offset keeps the grid off the edges
    initial begin
        #3;
        forever begin
            if (en === 1'b0) sample();
            #10;
        end
    end

    // en low from time zero with cmp unknown, a calibration, then en low
    // again in the middle of it with cmp unknown
    initial begin
        // en comes out of power-up low; a declaration's initial value is no
        // edge, so it falls here, after every process waits on it
        #0 en = 1'b0;
        #0.001 sample();

        repeat (8) @(posedge clk);
        #60 en = 1'b1;

        repeat (40) begin
            @(posedge clk);
            #30 cmp = $random(seed);
        end

        @(posedge clk);
        #60 cmp = 1'bx;
        #20 en = 1'b0;
        #1 sample();

        repeat (8) @(posedge clk);
        #60;

        $display("samples = %0d", samples);
        $display("unknown_outputs = %0d", unknown);
        $finish;
    end

endmodule
