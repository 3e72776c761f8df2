`timescale 1ns / 1ps

// Successive-approximation trim of the ring oscillator against the 4 MHz clock.
// Each DAC bit from the MSB is set and judged by counting both CLK12 edges over
// a 12-cycle window (72 edges at 12 MHz); a count above 72 clears it. A sixth
// window counts the other code of the pair {c, c+1} and we keep the one nearer
// 72. The Johnson counter is held in reset (count_rn low) from the first CLK4M
// edge after reset until DONE; without CLK4M the hold never starts and the
// counter runs at code 16.
//
// Timing in CLK4M cycles from the first edge after reset:
//
//   cycles   state               time
//   0-7      WAIT                0 to 2 us
//   8-19     COUNT, window 1     2 to 5 us
//   20-21    DRAIN               5 to 5.5 us, decision at the end
//   22-23    SETTLE              5.5 to 6 us, next bit set
//   24-39    window 2            6 to 10 us, and so on, 16 cycles a window
//   88-99    COUNT, window 6     22 to 25 us
//   100-101  DRAIN               25 to 25.5 us, then DONE and the hold ends

module trim_search (
    input  logic       clk4m,
    input  logic       rst_n,
    input  logic       clk12,
    output logic [4:0] trim,
    output logic       done,
    output logic       count_rn
);

    localparam logic [7:0] TARGET = 8'd72;
    localparam logic [3:0] WAIT_CYCLES = 4'd8;
    localparam logic [3:0] COUNT_CYCLES = 4'd12;
    localparam logic [3:0] DRAIN_CYCLES = 4'd2;
    localparam logic [3:0] SETTLE_CYCLES = 4'd2;

    typedef enum logic [2:0] {WAIT, COUNT, DRAIN, SETTLE, FINISHED} state_t;

    state_t     state;
    logic [3:0] cycles;
    logic [2:0] step;
    logic       window;
    logic       upper_known;
    logic       stepped_up;
    logic [7:0] known_count;
    logic       hold;
    logic       clear;

    assign count_rn = rst_n && !hold;

    // The edge counters are cleared between windows from the CLK4M side, because
    // a ring that stops makes no edge that could clear them, and the search would
    // then decide on the previous window's count. Clear is released a cycle
    // before the window opens, while every counter register holds its reset value,
    // and stays asserted after DONE, which stops the counters.
    logic counter_rst_n;
    assign counter_rst_n = rst_n && !clear;

    // edge counters, one synchroniser each
    logic [2:0] sync_rise, sync_fall;
    logic [6:0] count_rise, count_fall;

    always_ff @(posedge clk12 or negedge counter_rst_n) begin
        if (!counter_rst_n) begin
            sync_rise  <= '0;
            count_rise <= '0;
        end else begin
            sync_rise <= {sync_rise[1:0], window};
            if (sync_rise[1] && !sync_rise[2]) count_rise <= 7'd1;
            else if (sync_rise[1] && count_rise != '1) count_rise <= count_rise + 7'd1;
        end
    end

    always_ff @(negedge clk12 or negedge counter_rst_n) begin
        if (!counter_rst_n) begin
            sync_fall  <= '0;
            count_fall <= '0;
        end else begin
            sync_fall <= {sync_fall[1:0], window};
            if (sync_fall[1] && !sync_fall[2]) count_fall <= 7'd1;
            else if (sync_fall[1] && count_fall != '1) count_fall <= count_fall + 7'd1;
        end
    end

    // Both counters have stopped for DRAIN_CYCLES before this is read.
    logic [7:0] total;
    assign total = {1'b0, count_rise} + {1'b0, count_fall};

    function automatic logic [7:0] distance(input logic [7:0] count);
        return (count > TARGET) ? count - TARGET : TARGET - count;
    endfunction

    // search
    always_ff @(posedge clk4m or negedge rst_n) begin
        if (!rst_n) begin
            state       <= WAIT;
            cycles      <= '0;
            step        <= '0;
            window      <= 1'b0;
            trim        <= 5'b10000;
            done        <= 1'b0;
            hold        <= 1'b0;
            clear       <= 1'b0;
            upper_known <= 1'b0;
            stepped_up  <= 1'b0;
            known_count <= '0;
        end else begin
            cycles <= cycles + 4'd1;
            case (state)
                WAIT: begin
                    hold <= 1'b1;
                    if (cycles == WAIT_CYCLES - 1) begin
                        state  <= COUNT;
                        cycles <= '0;
                        window <= 1'b1;
                    end
                end

                COUNT:
                    if (cycles == COUNT_CYCLES - 1) begin
                        state  <= DRAIN;
                        cycles <= '0;
                        window <= 1'b0;
                    end

                DRAIN:
                    if (cycles == DRAIN_CYCLES - 1) begin
                        cycles <= '0;
                        step   <= step + 3'd1;
                        clear  <= 1'b1;
                        if (step == 3'd5) state <= FINISHED;
                        else state <= SETTLE;
                        if (step < 3'd4) begin
                            trim[3 - step] <= 1'b1;
                            if (total > TARGET) trim[4 - step] <= 1'b0;
                        end else if (step == 3'd4) begin
                            // the LSB window tested c | 1; measure the other code of {c, c+1}
                            known_count <= total;
                            upper_known <= total > TARGET;
                            stepped_up  <= total <= TARGET && trim != 5'b11111;
                            if (total > TARGET) trim[0] <= 1'b0;
                            else if (trim != 5'b11111) trim <= trim + 5'd1;
                        end else begin
                            // neighbour window: keep the code whose count lies nearer 72
                            if (upper_known && distance(known_count) < distance(total)) trim <= trim + 5'd1;
                            if (stepped_up && distance(known_count) <= distance(total)) trim <= trim - 5'd1;
                            done <= 1'b1;
                            hold <= 1'b0;
                        end
                    end

                SETTLE: begin
                    clear <= 1'b0;
                    if (cycles == SETTLE_CYCLES - 1) begin
                        state  <= COUNT;
                        cycles <= '0;
                        window <= 1'b1;
                    end
                end

                FINISHED:
                    cycles <= '0;
            endcase
        end
    end

endmodule
