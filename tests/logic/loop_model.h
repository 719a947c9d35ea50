#pragma once

#include <cmath>

// Behavioural stand-in for the filter and the comparator. I0 follows the
// DAC code, f0 follows sqrt(I0), and the tone is a 200 mVpp square wave.
struct LoopModel {
    double f0_per_sqrt_ua;
    double offset_mv;

    static constexpr double tone_hz = 1.0e6;
    static constexpr double tone_half_step_mv = 100.0;
    static constexpr double q = 1.0;

    double f0_hz(int code) const {
        double i0_ua = 0.40 + 0.0625 * code;
        return f0_per_sqrt_ua * std::sqrt(i0_ua);
    }

    // vout minus its mean a quarter period after a rising tone edge, from
    // the fundamental of the square wave through the Q = 1 low-pass
    double signal_after_rising_mv(int code) const {
        double ratio = tone_hz / f0_hz(code);
        double real = 1.0 - ratio * ratio;
        double imag = ratio / q;
        double magnitude = 1.0 / std::hypot(real, imag);
        double lag = std::atan2(imag, real);
        return 4.0 / M_PI * tone_half_step_mv * magnitude * std::cos(lag);
    }

    bool comparator(int code, bool after_rising) const {
        double signal = signal_after_rising_mv(code);
        if (!after_rising) signal = -signal;
        return signal + offset_mv > 0.0;
    }

    // Largest code whose bit would be kept, found by a plain scan, since the
    // search keeps a bit unless three of its four votes clear it.
    int expected_code() const {
        int found = 0;
        for (int code = 1; code < 128; ++code) {
            int clear = 0;
            clear += 2 * (comparator(code, true) ? 1 : 0);
            clear += 2 * (comparator(code, false) ? 0 : 1);
            if (clear < 3) found = code;
        }
        return found;
    }

    // scale that puts f0 = 1 MHz at a given fractional code
    static double scale_for(double code) {
        return tone_hz / std::sqrt(0.40 + 0.0625 * code);
    }
};
