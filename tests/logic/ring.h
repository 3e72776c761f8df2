// Ring oscillator and clock timebase for the trim-search testbench
#pragma once
#include <cmath>
#include <cstdint>

using Ticks = uint64_t;

// One tick is a third of a picosecond, so a 12 MHz half period (125,000
// ticks) and a CLK4M half period (375,000) are both exact. Every CLK4M
// edge falls on an even tick and every ring edge on an odd one, so the
// two clocks never switch at the same instant.
constexpr double TICKS_PER_SECOND = 3e12;
constexpr Ticks CLK4M_HALF = 375000;
constexpr Ticks CLK4M_PERIOD = 2 * CLK4M_HALF;

inline Ticks microseconds(double us) { return static_cast<Ticks>(std::llround(us * 3e6)); }
inline double in_microseconds(Ticks t) { return static_cast<double>(t) / 3e6; }

// DAC law of the architecture: f(code) = f_tt * (0.72 + 0.018 * code)
inline double ring_frequency(double f_tt, int code) { return f_tt * (0.72 + 0.018 * code); }

// half period rounded to an even number of ticks, which keeps edges on odd ticks
inline Ticks ring_half_period(double f_tt, int code) {
    double half = TICKS_PER_SECOND / (2.0 * ring_frequency(f_tt, code));
    return 2 * static_cast<Ticks>(std::llround(half / 2.0));
}

// Each edge schedules the next from the code that the DAC sees at that edge.
// After stop_at the ring makes no more edges.
class Ring {
public:
    Ring(double f_tt, Ticks first_edge, Ticks stop_at)
        : f_tt_(f_tt), next_(first_edge | 1), stop_at_(stop_at) {}

    bool running() const { return next_ < stop_at_; }
    Ticks next_edge() const { return next_; }
    bool level() const { return level_; }

    void fire(int code) {
        level_ = !level_;
        next_ += ring_half_period(f_tt_, code);
    }

private:
    double f_tt_;
    Ticks next_;
    Ticks stop_at_;
    bool level_ = false;
};
