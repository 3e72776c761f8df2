`timescale 1ns / 1ps

// Reset test of trim_search: inputs unknown or toggling while RST_N is asserted
module reset_test;

    logic       clk4m, rst_n, clk12;
    logic [4:0] trim;
    logic       done, count_rn;

    trim_search dut (
        .clk4m(clk4m),
        .rst_n(rst_n),
        .clk12(clk12),
        .trim(trim),
        .done(done),
        .count_rn(count_rn)
    );

    // clock sources: 0 held, 1 toggling, 2 unknown
    int clk4m_mode, clk12_mode;
    bit clk4m_phase, clk12_phase;

    always #125 clk4m_phase = !clk4m_phase;
    always #41.667 clk12_phase = !clk12_phase;

    always_comb begin
        case (clk4m_mode)
            0: clk4m = 1'b0;
            1: clk4m = clk4m_phase;
            default: clk4m = 1'bx;
        endcase
        case (clk12_mode)
            0: clk12 = 1'b0;
            1: clk12 = clk12_phase;
            default: clk12 = 1'bx;
        endcase
    end

    int unknowns;
    logic [6:0] unknown_bits;

    // Every change of an output is checked while `watching` is set, so an
    // unknown shorter than any sampling step still counts.
    bit watching;
    wire [6:0] outputs = {trim, done, count_rn};

    always @(outputs, watching)
        if (watching)
            for (int i = 0; i < 7; i++)
                if ($isunknown(outputs[i])) unknown_bits[i] = 1'b1;

    task automatic finish_scenario(input string name);
        int count;
        count = $countones(unknown_bits);
        unknowns += count;
        $display("scenario %s: %0d unknown output bits (TRIM %b, DONE %b, COUNT_RN %b at the end)", name, count,
                 trim, done, count_rn);
        unknown_bits = '0;
        watching = 1'b0;
    endtask

    initial begin
        unknowns = 0;
        unknown_bits = '0;
        watching = 1'b0;

        // everything unknown, then RST_N asserted with both clocks unknown
        rst_n = 1'bx;
        clk4m_mode = 2;
        clk12_mode = 2;
        #100 rst_n = 1'b0;
        #1 watching = 1'b1;
        #500;
        clk4m_mode = 1;
        clk12_mode = 1;
        #13 rst_n = 1'b1;
        #40001;
        finish_scenario("clocks_unknown_in_reset");

        // reset 10 us into a new search, both clocks unknown while it is asserted
        rst_n = 1'b0;
        #1000 rst_n = 1'b1;
        #10007 rst_n = 1'b0;
        clk4m_mode = 2;
        clk12_mode = 2;
        #1 watching = 1'b1;
        #1000;
        clk4m_mode = 1;
        clk12_mode = 1;
        #29 rst_n = 1'b1;
        #40000;
        finish_scenario("clocks_unknown_mid_search");

        // reset with both clocks toggling and RST_N unknown before it
        rst_n = 1'bx;
        #300 rst_n = 1'b0;
        #1 watching = 1'b1;
        #1000;
        #17 rst_n = 1'b1;
        #40000;
        finish_scenario("clocks_toggling");

        // CLK4M unknown in reset and absent after it
        rst_n = 1'b0;
        clk4m_mode = 2;
        #1 watching = 1'b1;
        #1000;
        clk4m_mode = 0;
        #11 rst_n = 1'b1;
        #40000;
        finish_scenario("no_clk4m");

        // CLK12 unknown in reset and stopped after it
        rst_n = 1'b0;
        clk4m_mode = 1;
        clk12_mode = 2;
        #1 watching = 1'b1;
        #1000;
        clk12_mode = 0;
        #19 rst_n = 1'b1;
        #40000;
        finish_scenario("ring_stopped");

        $display("reset_unknowns = %0d", unknowns);
        $finish(0);
    end

endmodule
