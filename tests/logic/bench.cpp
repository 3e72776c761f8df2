// Self-checking testbench of trim_search against its reference model, with a ring model in the loop
#include <cstdio>
#include <limits>
#include <memory>
#include <string>
#include <vector>

#include "Vtrim_search.h"
#include "verilated.h"

#include "reference.h"
#include "ring.h"

namespace {

constexpr Ticks NEVER = std::numeric_limits<Ticks>::max();
constexpr Ticks RELEASE = 3000000 + 123456;  // about 1 us, between clock edges
constexpr Ticks RUN_AFTER_RELEASE = 160 * CLK4M_PERIOD;

// the nth CLK4M rising edge after t (rising edges at CLK4M_HALF + k * CLK4M_PERIOD)
Ticks rising_edge(Ticks t, int n) {
    Ticks k = t < CLK4M_HALF ? 0 : (t - CLK4M_HALF) / CLK4M_PERIOD + 1;
    return CLK4M_HALF + (k + n - 1) * CLK4M_PERIOD;
}

struct Expect {
    int window;
    int count;
};

struct Case {
    std::string name;
    double f_tt;
    Ticks ring_start = 7777;
    Ticks ring_stop = NEVER;
    bool clk4m = true;
    std::vector<Ticks> resets = {RELEASE};  // release, then assert and release in turn
    std::vector<Expect> counts;             // counts the reference must see
    int result = -1;                        // code the reference must end on
    std::string about;
};

struct Mismatch {
    Ticks at;
    int trim, done, count_rn;
    int want_trim, want_done, want_count_rn;
};

// frequency at code 16 in units of 12 MHz
double f_tt_for(double f16) { return f16 * 12e6 / ring_frequency(1.0, 16); }

std::vector<Case> cases() {
    std::vector<Case> list;

    list.push_back({"code_floor", 18e6});
    list.back().result = 0;
    list.back().about = "ring so fast that every bit clears";

    list.push_back({"code_ceiling", 7e6});
    list.back().result = 31;
    list.back().about = "ring so slow that every bit stays set";

    list.push_back({"msb_exact_72", f_tt_for(1.0)});
    list.back().counts = {{0, 72}, {5, 72}};
    list.back().result = 16;
    list.back().about = "72 edges at the MSB decision and again at the final comparison";

    list.push_back({"msb_73", f_tt_for(73.0 / 72.0)});
    list.back().counts = {{0, 73}};
    list.back().about = "one edge above the target at the MSB decision clears it";

    list.push_back({"msb_71", f_tt_for(71.0 / 72.0)});
    list.back().counts = {{0, 71}};
    list.back().about = "one edge below the target at the MSB decision keeps it";

    list.push_back({"lsb_kept_exact_72", 12e6 / ring_frequency(1.0, 17)});
    list.back().counts = {{4, 72}};
    list.back().result = 17;
    list.back().about = "72 edges at the LSB, which stays set, then the upper neighbour";

    // the four neighbour outcomes: LSB kept or cleared, tie or upper nearer
    list.push_back({"neighbour_tie_lsb_kept", 10.167e6, 101});
    list.back().counts = {{4, 71}, {5, 73}};
    list.back().result = 25;
    list.back().about = "71 at code 25 against 73 at 26, a tie keeps the lower code";

    list.push_back({"neighbour_tie_lsb_cleared", 10.002e6, 101});
    list.back().counts = {{4, 73}, {5, 71}};
    list.back().result = 26;
    list.back().about = "73 at code 27 against 71 at 26, a tie keeps the lower code";

    list.push_back({"neighbour_upper_lsb_kept", 11.949e6, 55555});
    list.back().counts = {{4, 70}, {5, 73}};
    list.back().result = 16;
    list.back().about = "70 at code 15 against 73 at 16, the upper code is nearer";

    list.push_back({"neighbour_upper_lsb_cleared", 12.159e6, 101});
    list.back().counts = {{4, 73}, {5, 70}};
    list.back().result = 15;
    list.back().about = "73 at code 15 against 70 at 14, the upper code is nearer";

    list.push_back({"typical", f_tt_for(12.07 / 12.0)});
    list.back().about = "12.07 MHz at code 16";
    list.push_back({"slow_ring", f_tt_for(0.81 * 12.07 / 12.0)});
    list.back().about = "0.81 of typical, the slow end of the ring's span";
    list.push_back({"fast_ring", f_tt_for(1.32 * 12.07 / 12.0)});
    list.back().about = "1.32 of typical, the fast end of the ring's span";

    list.push_back({"no_clk4m", 12.07e6});
    list.back().clk4m = false;
    list.back().about = "COUNT_RN released at once, DONE low, TRIM at 16";

    {
        Case c{"reset_mid_window", 12.5e6};
        Ticks assert_at = rising_edge(RELEASE, 45) + 200000;
        c.resets = {RELEASE, assert_at, assert_at + microseconds(1.0)};
        c.about = "RST_N asserted in the third window, the search restarts";
        list.push_back(c);
    }
    {
        Case c{"ring_stops_between_windows", 13e6};
        c.ring_stop = rising_edge(RELEASE, 23) + 100000;
        c.about = "ring stops after the MSB window cleared its bit";
        list.push_back(c);
    }
    {
        Case c{"ring_stops_in_window", 12.07e6};
        c.ring_stop = rising_edge(RELEASE, 8 + 32 + 3);
        c.about = "ring stops three cycles into the third window";
        list.push_back(c);
    }
    {
        Case c{"ring_never_starts", 12.07e6};
        c.ring_stop = 0;
        c.result = 31;
        c.about = "no CLK12 edge at all";
        list.push_back(c);
    }
    return list;
}

std::string describe(const std::vector<Window>& windows) {
    std::string text;
    for (const Window& w : windows) {
        if (!text.empty()) text += " ";
        text += std::to_string(w.code) + "/" + std::to_string(w.count);
    }
    return text.empty() ? "none" : text;
}

// Runs one case; returns true when it passes.
bool run(const Case& c) {
    auto context = std::make_unique<VerilatedContext>();
    auto dut = std::make_unique<Vtrim_search>(context.get());
    SearchReference reference;
    Ring dut_ring(c.f_tt, c.ring_start, c.ring_stop);
    Ring reference_ring(c.f_tt, c.ring_start, c.ring_stop);

    // power-up: RST_N falls at time zero, so the asynchronous reset sees an edge
    dut->clk4m = 0;
    dut->clk12 = 0;
    dut->rst_n = 1;
    dut->eval();
    dut->rst_n = 0;
    dut->eval();
    reference.assert_reset();

    Ticks end = c.resets.back() + RUN_AFTER_RELEASE;
    Ticks clock_next = c.clk4m ? CLK4M_HALF : NEVER;
    bool clock_level = false;
    size_t reset_index = 0;
    Ticks last_release = 0;
    Ticks dut_done_at = NEVER;
    std::vector<Mismatch> mismatches;
    long mismatch_events = 0;
    std::vector<int> steps;  // codes that the logic puts out after the last release
    std::vector<std::string> problems;

    for (;;) {
        Ticks now = end;
        if (clock_next < now) now = clock_next;
        if (dut_ring.running() && dut_ring.next_edge() < now) now = dut_ring.next_edge();
        if (reference_ring.running() && reference_ring.next_edge() < now) now = reference_ring.next_edge();
        if (reset_index < c.resets.size() && c.resets[reset_index] < now) now = c.resets[reset_index];
        if (now >= end) break;

        if (reset_index < c.resets.size() && c.resets[reset_index] == now) {
            bool release = reset_index % 2 == 0;
            dut->rst_n = release;
            dut->eval();
            if (release) {
                reference.release_reset();
                last_release = now;
                dut_done_at = NEVER;
                steps = {dut->trim};
            } else {
                reference.assert_reset();
            }
            ++reset_index;
        }
        if (clock_next == now) {
            clock_level = !clock_level;
            dut->clk4m = clock_level;
            dut->eval();
            if (clock_level) reference.clock_edge();
            clock_next += CLK4M_HALF;
        }
        if (dut_ring.running() && dut_ring.next_edge() == now) {
            dut_ring.fire(dut->trim);
            dut->clk12 = dut_ring.level();
            dut->eval();
        }
        if (reference_ring.running() && reference_ring.next_edge() == now) {
            reference_ring.fire(reference.code());
            reference.ring_edge();
        }

        if (dut->done && dut_done_at == NEVER) dut_done_at = now;
        if (!steps.empty() && dut->trim != steps.back()) steps.push_back(dut->trim);
        if (dut->trim != reference.code() || dut->done != reference.done() ||
            dut->count_rn != reference.count_rn()) {
            ++mismatch_events;
            if (mismatches.empty()) {
                mismatches.push_back({now, dut->trim, dut->done, dut->count_rn, reference.code(),
                                      reference.done(), reference.count_rn()});
            }
        }
    }
    dut->final();

    // the case must reach the situation that it was written for
    const std::vector<Window>& windows = reference.windows();
    for (const Expect& e : c.counts) {
        int seen = e.window < static_cast<int>(windows.size()) ? windows[e.window].count : -1;
        if (seen != e.count) {
            problems.push_back("window " + std::to_string(e.window) + " counted " + std::to_string(seen) +
                               " instead of " + std::to_string(e.count));
        }
    }
    if (c.result >= 0 && reference.code() != c.result) {
        problems.push_back("reference ended on " + std::to_string(reference.code()) + " instead of " +
                           std::to_string(c.result));
    }

    bool pass = mismatches.empty() && problems.empty();
    std::printf("case %s: %s, %s\n", c.name.c_str(), pass ? "PASS" : "FAIL", c.about.c_str());
    std::printf("    ring %.3f MHz at code 16", ring_frequency(c.f_tt, 16) / 1e6);
    if (c.ring_stop != NEVER) std::printf(", stops at %.3f us", in_microseconds(c.ring_stop));
    std::printf(", windows (code/count) %s\n", describe(windows).c_str());
    std::string stepped;
    for (int code : steps) stepped += " " + std::to_string(code);
    std::printf("    logic: codes%s, TRIM %d, DONE %d", stepped.c_str(), dut->trim, dut->done);
    if (dut_done_at != NEVER) std::printf(" (rose %.3f us after release)", in_microseconds(dut_done_at - last_release));
    std::printf(", COUNT_RN %d; reference: TRIM %d, DONE %d, COUNT_RN %d\n", dut->count_rn, reference.code(),
                reference.done(), reference.count_rn());
    for (const Mismatch& m : mismatches) {
        std::printf("    first mismatch at %.4f us: TRIM %d DONE %d COUNT_RN %d, reference TRIM %d DONE %d COUNT_RN %d"
                    " (%ld events differ)\n",
                    in_microseconds(m.at), m.trim, m.done, m.count_rn, m.want_trim, m.want_done, m.want_count_rn,
                    mismatch_events);
    }
    for (const std::string& p : problems) std::printf("    case setup: %s\n", p.c_str());
    return pass;
}

}  // namespace

int main(int argc, char** argv) {
    Verilated::commandArgs(argc, argv);
    int failures = 0;
    for (const Case& c : cases()) {
        if (!run(c)) ++failures;
    }
    std::printf("failures = %d\n", failures);
    return 0;
}
