#include <cmath>
#include <cstdio>
#include <functional>
#include <stdexcept>
#include <string>
#include <vector>

#include "loop_model.h"
#include "measure.h"

namespace {

int failures = 0;

void expect(bool ok, const std::string& what) {
    std::printf("%s %s\n", ok ? "ok  " : "FAIL", what.c_str());
    if (!ok) ++failures;
}

void expect_throw(const std::function<void()>& body, const std::string& what) {
    bool thrown = false;
    try {
        body();
    } catch (const std::runtime_error&) {
        thrown = true;
    }
    expect(thrown, what);
}

// samples at one instant merge, as in the bench's own trace
void push(std::vector<Sample>& trace, const Sample& sample) {
    if (!trace.empty() && trace.back().time_ps == sample.time_ps) trace.back() = sample;
    else trace.push_back(sample);
}

// tone period 1000 ns unless given, strobe 250 ns after each edge and 250 ns wide, cmp
// set from a list at each strobe
std::vector<Sample> make_trace(const std::vector<bool>& cmp_at_strobe, int64_t delay_ps = 250000,
                               int64_t half_period_ps = 500000) {
    std::vector<Sample> trace;
    trace.push_back({0, false, false, false});
    int64_t edge = 1000000;
    bool tone = false;
    for (bool cmp : cmp_at_strobe) {
        tone = !tone;
        bool held = trace.back().cmp;
        push(trace, {edge, tone, false, held});
        push(trace, {edge + delay_ps, tone, true, held});
        push(trace, {edge + delay_ps + 10000, tone, true, cmp});
        push(trace, {edge + delay_ps + 250000, tone, false, cmp});
        edge += half_period_ps;
    }
    return trace;
}

}  // namespace

int main() {
    // strobes and timing from a known trace
    std::vector<bool> pattern = {true, true, false, false, true, false, true, true};
    std::vector<StrobeEvent> strobes = extract_strobes(make_trace(pattern));
    expect(strobes.size() == 8, "eight strobes found");
    expect(strobes[0].after_rising && !strobes[1].after_rising, "first strobe follows a rising edge");
    expect(strobes[2].cmp == false && strobes[4].cmp == true, "cmp taken as the strobe falls");

    StrobeTiming timing = measure_strobe_timing(strobes);
    expect(timing.min_delay_ns == 250.0 && timing.max_delay_ns == 250.0, "delay 250 ns");
    expect(timing.min_width_ns == 250.0 && timing.max_width_ns == 250.0, "width 250 ns");

    StrobeTiming late = measure_strobe_timing(extract_strobes(make_trace(pattern, 500000, 1000000)));
    expect(late.min_delay_ns == 500.0, "delay of 500 ns is not read as 250 ns");

    // votes: the last four strobes are rising high, falling low, rising
    // high, falling high, so three clear votes. Swapping the edges gives one.
    expect(count_clear_votes(strobes) == 3, "three clear votes");
    expect(bit_cleared(3) && !bit_cleared(2), "three votes clear, a 2:2 tie keeps");

    std::vector<StrobeEvent> swapped = strobes;
    for (StrobeEvent& event : swapped) event.after_rising = !event.after_rising;
    expect_throw([&] { count_clear_votes(swapped); }, "strobes starting after a falling edge are refused");

    std::vector<StrobeEvent> first_half = strobes;
    for (int i = 0; i < 4; ++i) first_half[i].cmp = !first_half[i].cmp;
    expect(count_clear_votes(first_half) == 3, "votes of the first two periods are ignored");

    // missing or garbled input
    expect_throw([] { extract_strobes({}); }, "empty trace fails");
    expect_throw([] { measure_strobe_timing({}); }, "no strobe fails");
    expect_throw([&] { count_clear_votes(std::vector<StrobeEvent>(strobes.begin(), strobes.begin() + 7)); },
                 "seven strobes fail");
    expect_throw([] { extract_strobes({{0, false, false, false}, {100, false, true, false}}); },
                 "strobe with no tone edge fails");
    expect_throw([] { extract_strobes({{100, false, false, false}, {100, true, false, false}}); },
                 "time that does not advance fails");
    expect_throw([] { bit_cleared(5); }, "five votes fail");

    // loop model against the Python model's own answers in loop_params.h
    LoopModel nominal;
    bool levels_agree = true;
    for (int index = 0; index < loop_params::reference_count; ++index) {
        auto levels = nominal.strobe_levels(loop_params::reference_codes[index]);
        levels_agree = levels_agree && std::fabs(levels.first - loop_params::reference_rising_v[index]) < 1e-6 &&
                       std::fabs(levels.second - loop_params::reference_falling_v[index]) < 1e-6;
    }
    expect(levels_agree, "strobe levels within 1 uV of the Python model's");
    expect(nominal.expected_code() == loop_params::model_code,
           "expected code " + std::to_string(nominal.expected_code()) + " is the Python model's " +
               std::to_string(loop_params::model_code));
    expect(!nominal.comparator(0, true) && nominal.comparator(127, true) && nominal.comparator(0, false) &&
               !nominal.comparator(127, false),
           "vout above its mean after a rising edge when f0 is high, below after a falling one");

    LoopModel shifted = LoopModel::at_code(40.5, 0.0);
    expect(shifted.f0_hz(40) < 1.0e6 && shifted.f0_hz(41) > 1.0e6, "f0 crosses 1 MHz between codes 40 and 41");
    expect(LoopModel::at_code(40.5, 500.0).expected_code() == 127, "large offset keeps every bit");
    expect(LoopModel::at_code(-5.0, 0.0).expected_code() == 0, "f0 always high gives code 0");

    std::printf("measure_failures = %d\n", failures);
    return failures == 0 ? 0 : 1;
}
