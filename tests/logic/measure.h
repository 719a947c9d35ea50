#pragma once

#include <cmath>
#include <cstdint>
#include <stdexcept>
#include <vector>

struct Sample {
    int64_t time_ps;
    bool tone;
    bool strobe;
    bool cmp;
};

struct StrobeEvent {
    int64_t rise_ps;
    int64_t fall_ps;
    int64_t edge_ps;
    bool after_rising;
    bool cmp;
};

struct StrobeTiming {
    int count;
    double min_delay_ns;
    double max_delay_ns;
    double min_width_ns;
    double max_width_ns;
};

// Each strobe with the tone edge before it and cmp as it stood when the
// strobe fell, which is when the logic samples it.
inline std::vector<StrobeEvent> extract_strobes(const std::vector<Sample>& trace) {
    if (trace.size() < 2) throw std::runtime_error("trace is empty");

    std::vector<StrobeEvent> events;
    bool have_edge = false;
    bool last_rising = false;
    int64_t last_edge_ps = 0;
    bool open = false;
    StrobeEvent current{};

    for (size_t i = 1; i < trace.size(); ++i) {
        const Sample& before = trace[i - 1];
        const Sample& now = trace[i];
        if (now.time_ps <= before.time_ps) throw std::runtime_error("trace time is not increasing");

        if (now.tone != before.tone) {
            have_edge = true;
            last_rising = now.tone;
            last_edge_ps = now.time_ps;
        }
        if (now.strobe && !before.strobe) {
            if (!have_edge) throw std::runtime_error("strobe before any tone edge");
            current = StrobeEvent{now.time_ps, 0, last_edge_ps, last_rising, false};
            open = true;
        }
        if (!now.strobe && before.strobe && open) {
            current.fall_ps = now.time_ps;
            current.cmp = before.cmp;
            events.push_back(current);
            open = false;
        }
    }
    return events;
}

inline StrobeTiming measure_strobe_timing(const std::vector<StrobeEvent>& events) {
    if (events.empty()) throw std::runtime_error("no strobe to time");

    StrobeTiming timing{0, INFINITY, -INFINITY, INFINITY, -INFINITY};
    for (const StrobeEvent& event : events) {
        double delay = (event.rise_ps - event.edge_ps) * 1e-3;
        double width = (event.fall_ps - event.rise_ps) * 1e-3;
        timing.min_delay_ns = std::fmin(timing.min_delay_ns, delay);
        timing.max_delay_ns = std::fmax(timing.max_delay_ns, delay);
        timing.min_width_ns = std::fmin(timing.min_width_ns, width);
        timing.max_width_ns = std::fmax(timing.max_width_ns, width);
        ++timing.count;
    }
    return timing;
}

// A vote clears the trial bit when vout sat above its mean after a rising
// tone edge, or below it after a falling one.
inline bool clear_vote(const StrobeEvent& event) {
    return event.after_rising ? event.cmp : !event.cmp;
}

// Clear votes of one bit, from the strobes of its last two tone periods.
// Every bit has four periods, so eight strobes that alternate in edge.
inline int count_clear_votes(const std::vector<StrobeEvent>& bit_strobes) {
    if (bit_strobes.size() != 8) throw std::runtime_error("a bit needs exactly eight strobes");
    for (size_t i = 0; i < bit_strobes.size(); ++i) {
        if (bit_strobes[i].after_rising != (i % 2 == 0))
            throw std::runtime_error("strobes of a bit must start after a rising edge and alternate");
    }

    int votes = 0;
    for (size_t i = 4; i < 8; ++i) votes += clear_vote(bit_strobes[i]) ? 1 : 0;
    return votes;
}

inline bool bit_cleared(int clear_votes) {
    if (clear_votes < 0 || clear_votes > 4) throw std::runtime_error("vote count out of range");
    return clear_votes >= 3;
}
