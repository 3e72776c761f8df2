// Reference model of the trim search, written from the architecture's description
#pragma once
#include <cstdlib>
#include <vector>

struct Window {
    int code;
    int count;
};

class SearchReference {
public:
    static constexpr int TARGET = 72;
    static constexpr int RESET_CODE = 16;

    // timeline in CLK4M rising edges after the release of RST_N
    static constexpr int FIRST_WINDOW = 8;
    static constexpr int WINDOW_STRIDE = 16;
    static constexpr int COUNT_CYCLES = 12;
    static constexpr int DRAIN_CYCLES = 2;
    static constexpr int WINDOWS = 6;

    void assert_reset() {
        in_reset_ = true;
        edges_ = 0;
        started_ = false;
        done_ = false;
        open_ = false;
        code_ = RESET_CODE;
        windows_.clear();
    }

    void release_reset() { in_reset_ = false; }

    void clock_edge() {
        if (in_reset_) return;
        ++edges_;
        started_ = true;
        if (done_) return;

        int since = edges_ - FIRST_WINDOW;
        if (since < 0) return;
        int window = since / WINDOW_STRIDE;
        int phase = since % WINDOW_STRIDE;
        if (window >= WINDOWS) return;

        if (phase == 0) {
            open_ = true;
            count_ = 0;
        } else if (phase == COUNT_CYCLES) {
            open_ = false;
            windows_.push_back({code_, count_});
        } else if (phase == COUNT_CYCLES + DRAIN_CYCLES) {
            decide(window);
        }
    }

    // every CLK12 edge, rising or falling, inside a window counts once
    void ring_edge() {
        if (!in_reset_ && open_) ++count_;
    }

    int code() const { return code_; }
    bool done() const { return done_; }
    bool count_rn() const { return !in_reset_ && !(started_ && !done_); }
    const std::vector<Window>& windows() const { return windows_; }

private:
    static int distance(int count) { return std::abs(count - TARGET); }

    void decide(int window) {
        int count = windows_.back().count;
        if (window < 5) {
            int bit = 4 - window;
            if (count > TARGET) code_ &= ~(1 << bit);
            if (bit > 0) {
                code_ |= 1 << (bit - 1);
                return;
            }

            // LSB decided: the result c and its upper neighbour c+1 form the pair,
            // and the sixth window measures whichever of the two has no count yet
            result_ = code_;
            neighbour_ = result_ < 31;
            if (count > TARGET) {
                upper_count_ = count;
            } else {
                lower_count_ = count;
                if (neighbour_) code_ = result_ + 1;
            }
            return;
        }

        // sixth window: the neighbour wins only when strictly nearer the target
        if (neighbour_) {
            if (code_ == result_) lower_count_ = count;
            else upper_count_ = count;
            code_ = distance(upper_count_) < distance(lower_count_) ? result_ + 1 : result_;
        }
        done_ = true;
    }

    bool in_reset_ = true;
    int edges_ = 0;
    bool started_ = false;
    bool done_ = false;
    bool open_ = false;
    int count_ = 0;
    int code_ = RESET_CODE;
    int result_ = 0;
    bool neighbour_ = false;
    int lower_count_ = 0;
    int upper_count_ = 0;
    std::vector<Window> windows_;
};
