#include <cstdio>
#include <exception>
#include <memory>
#include <string>
#include <vector>

#include "Vlift_control.h"
#include "verilated.h"

#include "loop_model.h"
#include "measure.h"

namespace {

constexpr int64_t step_ps = 5000;
constexpr int64_t clk_half_ps = 125000;
constexpr int64_t comparator_delay_ps = 10000;
constexpr int warmup_strobes = 4;
constexpr int bits = 7;

int failures = 0;
int checks = 0;

void check(bool ok, const std::string& what) {
    ++checks;
    if (!ok) {
        ++failures;
        std::printf("FAIL %s\n", what.c_str());
    }
}

class Harness {
public:
    explicit Harness(const LoopModel& model) : model_(model), top_(new Vlift_control) {
        top_->clk = 0;
        top_->en = 0;
        top_->cmp = 0;
        top_->eval();
        record();
    }

    ~Harness() { top_->final(); }

    void set_model(const LoopModel& model) { model_ = model; }

    void set_en(bool level) {
        top_->en = level;
        top_->eval();
        record();
    }

    void run_for(int64_t duration_ps) {
        int64_t end = now_ps_ + duration_ps;
        while (now_ps_ < end) advance();
    }

    // run until done rises, or give up after limit_ps
    bool run_until_done(int64_t limit_ps) {
        int64_t end = now_ps_ + limit_ps;
        while (now_ps_ < end) {
            advance();
            if (top_->done) return true;
        }
        return false;
    }

    Vlift_control& top() { return *top_; }
    int64_t now_ps() const { return now_ps_; }
    const std::vector<Sample>& trace() const { return trace_; }
    void clear_trace() {
        trace_.clear();
        record();
    }

private:
    void advance() {
        now_ps_ += step_ps;
        if (now_ps_ % clk_half_ps == 0) top_->clk = !top_->clk;

        if (decision_pending_ && now_ps_ >= decision_ps_) {
            top_->cmp = decision_;
            decision_pending_ = false;
        }
        top_->eval();

        if (top_->tone != last_tone_) {
            tone_rose_ = top_->tone;
            last_tone_ = top_->tone;
        }
        if (top_->strobe && !last_strobe_) {
            decision_ = model_.comparator(top_->code, tone_rose_);
            decision_ps_ = now_ps_ + comparator_delay_ps;
            decision_pending_ = true;
        }
        last_strobe_ = top_->strobe;
        record();
    }

    void record() {
        Sample sample{now_ps_, static_cast<bool>(top_->tone), static_cast<bool>(top_->strobe),
                      static_cast<bool>(top_->cmp)};
        if (!trace_.empty()) {
            const Sample& last = trace_.back();
            if (last.tone == sample.tone && last.strobe == sample.strobe && last.cmp == sample.cmp) return;
            if (last.time_ps == sample.time_ps) {
                trace_.back() = sample;
                return;
            }
        }
        trace_.push_back(sample);
    }

    LoopModel model_;
    std::unique_ptr<Vlift_control> top_;
    int64_t now_ps_ = 0;
    std::vector<Sample> trace_;
    bool last_tone_ = false;
    bool tone_rose_ = false;
    bool last_strobe_ = false;
    bool decision_pending_ = false;
    bool decision_ = false;
    int64_t decision_ps_ = 0;
};

// code rebuilt from the votes seen on the pins, bit by bit from the MSB
int code_from_votes(const std::vector<StrobeEvent>& strobes, std::vector<int>& votes_per_bit) {
    int code = 0;
    for (int bit = 0; bit < bits; ++bit) {
        auto first = strobes.begin() + warmup_strobes + 8 * bit;
        std::vector<StrobeEvent> bit_strobes(first, first + 8);
        int votes = count_clear_votes(bit_strobes);
        votes_per_bit.push_back(votes);
        if (!bit_cleared(votes)) code |= 1 << (bits - 1 - bit);
    }
    return code;
}

// one calibration from en rising, with every check on its timing and result
int calibrate(Harness& harness, const LoopModel& model, const std::string& name,
              std::vector<int>* votes_out = nullptr) {
    harness.set_model(model);
    harness.clear_trace();
    int64_t en_rise = harness.now_ps();
    harness.set_en(true);

    int64_t cal_rise = -1;
    int64_t settle_fall = -1;
    bool settle_seen = false;
    int64_t limit = en_rise + 40000000;
    while (harness.now_ps() < limit && !harness.top().done) {
        harness.run_for(step_ps);
        if (cal_rise < 0 && harness.top().cal) {
            cal_rise = harness.now_ps();
            check(harness.top().settle, name + ": settle rises with cal");
        }
        if (harness.top().settle) settle_seen = true;
        if (settle_seen && settle_fall < 0 && !harness.top().settle) settle_fall = harness.now_ps();
    }

    bool done = harness.top().done;
    check(done, name + ": done within 40 us");
    if (!done) return -1;

    double cal_time_us = (harness.now_ps() - en_rise) * 1e-6;
    check(cal_time_us > 32.0 && cal_time_us < 33.0, name + ": calibration time " + std::to_string(cal_time_us) + " us");
    check(cal_rise >= 0 && cal_rise - en_rise <= 3 * 2 * clk_half_ps, name + ": cal within three clk periods of en");
    check(settle_fall - cal_rise == 7 * 2 * clk_half_ps, name + ": settle lasts seven clk periods");
    check(!harness.top().cal && !harness.top().tone && !harness.top().strobe, name + ": cal, tone and strobe low at done");

    std::vector<StrobeEvent> strobes = extract_strobes(harness.trace());
    check(strobes.size() == static_cast<size_t>(warmup_strobes + 8 * bits),
          name + ": " + std::to_string(strobes.size()) + " strobes");

    StrobeTiming timing = measure_strobe_timing(strobes);
    check(timing.min_delay_ns == 250.0 && timing.max_delay_ns == 250.0, name + ": strobe one clk period after each tone edge");
    check(timing.min_width_ns == 250.0 && timing.max_width_ns == 250.0, name + ": strobe one clk period wide");

    int code = harness.top().code;
    if (strobes.size() == static_cast<size_t>(warmup_strobes + 8 * bits)) {
        std::vector<int> votes;
        check(code_from_votes(strobes, votes) == code, name + ": code agrees with the votes on the pins");
        if (votes_out) *votes_out = votes;
    }

    int expected = model.expected_code();
    check(code == expected, name + ": code " + std::to_string(code) + " against " + std::to_string(expected));

    // idle after done: nothing moves
    harness.clear_trace();
    harness.run_for(5000000);
    check(harness.trace().size() == 1 && harness.top().done && harness.top().code == code,
          name + ": outputs still after done");
    return code;
}

void restart(Harness& harness) {
    harness.set_en(false);
    harness.run_for(1000000 + 37000);
}

}  // namespace

int main(int argc, char** argv) {
    Verilated::commandArgs(argc, argv);

    try {
        Harness harness(LoopModel::at_code(64.0, 0.0));
        harness.run_for(1000000 + 37000);

        // code found against the expected code
        const double targets[] = {-5.0, 0.4, 5.5, 37.2, 63.5, 64.0, 100.7, 126.6, 140.0};
        const double offsets[] = {0.0, 3.0, -3.0};
        for (double target : targets) {
            for (double offset : offsets) {
                LoopModel model = LoopModel::at_code(target, offset);
                std::string name = "target " + std::to_string(target) + " offset " + std::to_string(offset);
                calibrate(harness, model, name);
                restart(harness);
            }
        }

        // the fitted channel itself, against the Python model's own search
        check(calibrate(harness, LoopModel{}, "fitted channel") == loop_params::model_code,
              "fitted channel: the Python model's code " + std::to_string(loop_params::model_code));
        restart(harness);

        // tie rule: an offset above every signal splits each bit 2:2, which keeps it
        for (double offset : {200.0, -200.0}) {
            std::vector<int> votes;
            std::string name = "tie offset " + std::to_string(offset);
            int code = calibrate(harness, LoopModel::at_code(64.0, offset), name, &votes);
            check(code == 127, name + ": every bit kept");
            bool all_ties = votes.size() == static_cast<size_t>(bits);
            for (int count : votes) all_ties = all_ties && count == 2;
            check(all_ties, name + ": every bit sees two clear votes");
            restart(harness);
        }

        // en low in the middle of a calibration resets at once
        LoopModel model = LoopModel::at_code(50.3, 0.0);
        harness.set_en(true);
        harness.run_for(15310000);
        check(harness.top().cal && !harness.top().done, "abort: calibration running");
        harness.set_en(false);
        Vlift_control& top = harness.top();
        check(!top.cal && !top.settle && !top.tone && !top.strobe && top.code == 0 && !top.done,
              "abort: outputs reset in the same instant as en falls");
        harness.run_for(2000000);
        check(!top.cal && !top.done && top.code == 0, "abort: outputs stay reset while en is low");
        check(calibrate(harness, model, "after abort") == model.expected_code(), "after abort: code found again");

        // runt low on en during a calibration
        harness.set_en(false);
        harness.run_for(1000000);
        harness.set_en(true);
        harness.run_for(9000000);
        harness.set_en(false);
        harness.run_for(20000);
        check(!top.cal && top.code == 0, "runt: en low for 20 ns resets every output");
        calibrate(harness, model, "after runt");

        // recalibration after done, with f0 moved
        check(top.done, "recalibration: done before en falls");
        harness.set_en(false);
        check(!top.done && !top.cal && top.code == 0, "recalibration: en low clears done at once");
        harness.run_for(1000000);
        LoopModel moved = LoopModel::at_code(90.2, 0.0);
        int code = calibrate(harness, moved, "recalibration");
        check(code == moved.expected_code() && code != model.expected_code(), "recalibration: new code");
    } catch (const std::exception& error) {
        std::printf("bench error: %s\n", error.what());
        return 2;
    }

    std::printf("checks = %d\n", checks);
    std::printf("failures = %d\n", failures);
    return 0;
}
