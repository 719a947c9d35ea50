#pragma once

#include <algorithm>
#include <cmath>
#include <complex>
#include <utility>

#include "loop_params.h"

// The loop around lift_control, on the equations of the Python model
// (model/channel.py, model/loop.py) and its fitted values in loop_params.h.
// vout is the steady-state response to the tone, summed over its odd
// harmonics, with the DAC's I0 while done is low.
struct LoopModel {
    using Complex = std::complex<double>;

    // the filter's frequencies multiplied, as a process spread that moves the target code
    double frequency_scale = 1.0;
    // added to the comparator's fitted offset
    double offset_mv = 0.0;

    // gain (1 + zero s) / (1 + lag s + lag2 s^2), as {gain, zero, lag, lag2}
    static Complex rational(const double (&block)[4], Complex s) {
        return block[0] * (1.0 + block[1] * s) / (1.0 + block[2] * s + block[3] * s * s);
    }

    // the cell's response at an I0: gain in log-log and the other terms in log I0 between the fitted
    // points; past the ends the gain follows the end slope and the other terms hold
    static Complex cell(double i0_ua, Complex s) {
        using namespace loop_params;
        double point = std::log(i0_ua);
        auto x = [](int index) { return std::log(cell_i0_ua[index]); };
        auto gain = [](int index) { return std::log(cell_response[index][0]); };
        int last = cell_points - 1;
        double block[4];
        if (point <= x(0) || point >= x(last)) {
            int end = point <= x(0) ? 0 : last;
            int other = end == 0 ? 1 : last - 1;
            double slope = (gain(end) - gain(other)) / (x(end) - x(other));
            block[0] = std::exp(gain(end) + slope * (point - x(end)));
            for (int term = 1; term < 4; ++term) block[term] = cell_response[end][term];
        } else {
            int index = 0;
            while (point > x(index + 1)) ++index;
            double fraction = (point - x(index)) / (x(index + 1) - x(index));
            block[0] = std::exp(gain(index) + fraction * (gain(index + 1) - gain(index)));
            for (int term = 1; term < 4; ++term)
                block[term] = cell_response[index][term] + fraction * (cell_response[index + 1][term] - cell_response[index][term]);
        }
        return rational(block, s) * extraction(i0_ua);
    }

    // the transistors' residue under the tone, linear in the code and held past the ends of its table
    static double residue(int code, const double (&level)[loop_params::residue_points]) {
        using namespace loop_params;
        int last = residue_points - 1;
        if (code <= residue_codes[0]) return level[0];
        if (code >= residue_codes[last]) return level[last];
        int index = 0;
        while (code > residue_codes[index + 1]) ++index;
        double fraction = (code - residue_codes[index]) / (residue_codes[index + 1] - residue_codes[index]);
        return level[index] + fraction * (level[index + 1] - level[index]);
    }

    // the extracted core's scale of gm, held past the ends of its table
    static double extraction(double i0_ua) {
        using namespace loop_params;
        double point = std::log(i0_ua);
        auto x = [](int index) { return std::log(extraction_i0_ua[index]); };
        int last = extraction_points - 1;
        if (point <= x(0)) return extraction_scale[0];
        if (point >= x(last)) return extraction_scale[last];
        int index = 0;
        while (point > x(index + 1)) ++index;
        double fraction = (point - x(index)) / (x(index + 1) - x(index));
        return extraction_scale[index] + fraction * (extraction_scale[index + 1] - extraction_scale[index]);
    }

    // admittance of state node 1 or 2: the capacitor behind its lead resistor, and the node's own load
    static Complex branch(Complex s, int node) {
        using namespace loop_params;
        int index = node - 1;
        double capacitor = node_c_f[index];
        return s * capacitor / (1.0 + s * node_r_ohm[index] * capacitor) + s * node_c_node_f[index] + node_g_s[index];
    }

    // vout over vin: input stage, the core's state equations Y1 v1 = p1 u - n1 v2 and
    // Y2 v2 = p2 v1 - n2 v2, output stage
    Complex response(int code, double freq_hz) const {
        using namespace loop_params;
        Complex s(0.0, 2.0 * M_PI * freq_hz / frequency_scale);
        double shift = -cell1_offset_v;
        double scale = 1.0 + 2.0 * cell_k2 * shift + 3.0 * cell_k3 * shift * shift;
        Complex p = cell(i0_cal_ua[code], s) * scale;
        Complex n = p * rational(cell_n_over_p, s);
        Complex y1 = branch(s, 1);
        Complex y2 = branch(s, 2);
        Complex core = p * p / (y1 * y2 + y1 * n + n * p);
        return rational(input_stage, s) * core * rational(output_stage, s);
    }

    static Complex mean(double freq_hz) {
        return rational(loop_params::averager, Complex(0.0, 2.0 * M_PI * freq_hz));
    }

    // vout less the mean at the strobes after a rising and a falling edge, in V; the comparator
    // sees vout its own delay earlier, the transistors' residue under the tone is added, and the
    // mean carries the averager's ripple and offset
    std::pair<double, double> strobe_levels(int code) const {
        using namespace loop_params;
        double omega = 2.0 * M_PI / tone_period_s;
        double strobe = tone_period_s / 4.0;
        double seen = strobe - comparator_delay_ns * 1e-9;
        double half = tone_period_s / 2.0;
        double rising = 0.0;
        double falling = 0.0;
        for (int index = 0; index < harmonics; ++index) {
            int order = 2 * index + 1;
            double freq = order / tone_period_s;
            Complex gain = response(code, freq);
            Complex ripple = gain * mean(freq);
            double weight = 4.0 * tone_half_step_v / (M_PI * order);
            auto at = [&](Complex g, double t) { return weight * std::imag(g * std::exp(Complex(0.0, omega * order * t))); };
            rising += at(gain, seen) - at(ripple, strobe);
            falling += at(gain, seen + half) - at(ripple, strobe + half);
        }
        double offset = 1e-3 * averager_offset_mv;
        return {rising + residue(code, residue_rising_v) - offset, falling + residue(code, residue_falling_v) - offset};
    }

    bool comparator(int code, bool after_rising) const {
        auto levels = strobe_levels(code);
        double level = after_rising ? levels.first : levels.second;
        return level + 1e-3 * (loop_params::comparator_offset_mv + offset_mv) > 0.0;
    }

    // clear votes of one trial code over the last two tone periods
    int clear_votes(int code) const {
        int rising = comparator(code, true) ? 1 : 0;
        int falling = comparator(code, false) ? 0 : 1;
        return 2 * (rising + falling);
    }

    // Largest code whose bit would be kept, found by a plain scan, since the
    // search keeps a bit unless three of its four votes clear it.
    int expected_code() const {
        int found = 0;
        for (int code = 1; code < loop_params::codes; ++code)
            if (clear_votes(code) < 3) found = code;
        return found;
    }

    // first 90 degree lag of the response, by bisection in log frequency
    double f0_hz(int code) const {
        double low = 30e3;
        double high = low;
        while (std::arg(response(code, high)) > -M_PI / 2.0) {
            low = high;
            high *= 1.02;
            if (high > 30e6) return NAN;
        }
        for (int step = 0; step < 60; ++step) {
            double middle = std::sqrt(low * high);
            if (std::arg(response(code, middle)) > -M_PI / 2.0) low = middle;
            else high = middle;
        }
        return std::sqrt(low * high);
    }

    // the frequency scale that puts f0 at 1 MHz at a fractional code, extended past the ends
    static LoopModel at_code(double target, double offset_mv) {
        LoopModel nominal;
        int last = loop_params::codes - 1;
        int below = std::min(std::max(static_cast<int>(std::floor(target)), 0), last - 1);
        double f_below = std::log(nominal.f0_hz(below));
        double f_above = std::log(nominal.f0_hz(below + 1));
        double f0 = std::exp(f_below + (f_above - f_below) * (target - below));
        return LoopModel{1.0e6 / f0, offset_mv};
    }
};
