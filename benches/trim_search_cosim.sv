`timescale 1ns / 1ps

// Co-simulation top for the chip bench: trim_search with its reset seen by level.
// ngspice's Icarus shim sets every input to 0 before the processes start, so a
// reset that is low from the first instant gives no edge and the flip-flops would
// stay unknown. Delaying the reset by 1 ps turns that level into an edge, which is
// how a real asynchronous reset behaves from power-up.
module trim_search_cosim (
    input  logic       clk4m,
    input  logic       rst_n,
    input  logic       clk12,
    output logic [4:0] trim,
    output logic       done,
    output logic       count_rn
);

    wire reset_seen_n;
    assign #0.001 reset_seen_n = rst_n;

    trim_search search (
        .clk4m(clk4m),
        .rst_n(reset_seen_n),
        .clk12(clk12),
        .trim(trim),
        .done(done),
        .count_rn(count_rn)
    );

endmodule
