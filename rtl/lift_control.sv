module lift_control (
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

    localparam logic [7:0] SETTLE_END = 8'd7;
    localparam logic [7:0] SEARCH_START = 8'd16;
    localparam logic [7:0] LAST_CYCLE = 8'd127;

    // reset synchroniser
    logic [1:0] sync;
    logic       rst_n;

    always_ff @(posedge clk or negedge en) begin
        if (!en) sync <= 2'b00;
        else     sync <= {sync[0], 1'b1};
    end

    assign rst_n = sync[1];

    // latch-based clock gate
    logic gate_enable;
    logic gate_latch;
    logic gclk;

    assign gate_enable = rst_n & ~done;

    always_latch begin
        if (!clk) gate_latch = gate_enable;
    end

    assign gclk = clk & gate_latch;

    // cycle count and vote tally
    logic [7:0] count;
    logic [1:0] votes;
    logic [7:0] next_count;
    logic [3:0] phase;
    logic [2:0] bit_index;
    logic       clear_vote;
    logic [2:0] clear_total;

    assign next_count = count + 8'd1;
    assign phase = count[3:0];
    assign bit_index = 3'd7 - count[6:4];

    // after a rising tone edge a high cmp means f0 is too high, after a falling edge a low one does
    assign clear_vote = count[1] ? ~cmp : cmp;
    assign clear_total = {1'b0, votes} + {2'b00, clear_vote};

    always_ff @(posedge gclk or negedge rst_n) begin
        if (!rst_n) begin
            cal <= 1'b0;
            settle <= 1'b0;
            tone <= 1'b0;
            strobe <= 1'b0;
            code <= 7'd0;
            done <= 1'b0;
            count <= 8'd0;
            votes <= 2'd0;
        end else if (!done) begin
            if (!cal) begin
                cal <= 1'b1;
                settle <= 1'b1;
                count <= 8'd0;
            end else begin
                count <= next_count;

                // The tone starts in the middle of a low half period, so the
                // averager sees no net step when settle falls.
                if (next_count == SETTLE_END) settle <= 1'b0;
                tone <= (next_count > SETTLE_END) && !next_count[1];
                strobe <= (next_count > SETTLE_END + 8'd1) && next_count[0];

                // votes from the last two tone periods of each bit
                if (count >= SEARCH_START && strobe && phase[3]) begin
                    if (phase == 4'd9) votes <= {1'b0, clear_vote};
                    else               votes <= clear_total[1:0];
                end

                if (next_count == SEARCH_START) code <= 7'b1000000;

                if (count >= SEARCH_START && phase == 4'd15) begin
                    if (clear_total >= 3'd3) code[bit_index] <= 1'b0;
                    if (bit_index != 3'd0) code[bit_index - 3'd1] <= 1'b1;
                end

                if (count == LAST_CYCLE) begin
                    done <= 1'b1;
                    cal <= 1'b0;
                    tone <= 1'b0;
                    strobe <= 1'b0;
                end
            end
        end
    end

endmodule
