`timescale 1ns / 1ps

// Stand-in for the trim search in the chip_count_release deck: code 10 at
// once, then DONE and COUNT_RN released 1 us after RST_N rises, so the
// counter starts 25 us earlier than behind the real search.
module count_release (
    input  logic       clk4m,
    input  logic       rst_n,
    input  logic       clk12,
    output logic [4:0] trim,
    output logic       done,
    output logic       count_rn
);

    assign trim = 5'd10;

    initial begin
        done = 1'b0;
        count_rn = 1'b0;
    end

    always @(posedge rst_n) begin
        #1000;
        done = 1'b1;
        count_rn = 1'b1;
    end

endmodule
