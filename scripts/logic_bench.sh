#!/bin/sh
# Run from the project root. Prints failures and unknown_outputs, and exits
# non-zero when either cannot be produced.
set -u

fail() {
    echo "logic bench: $*" >&2
    exit 1
}

make -s build/logic/lift_logic_bench build/logic/test_measure build/logic/reset_test.vvp build/logic/reset_stub.vvp >&2 \
    || fail "build failed"

# the bench's own measurements first
build/logic/test_measure >&2 || fail "measurement tests failed"

# the stub has two bad outputs at every sample and one more at time zero
stub=$(vvp -n build/logic/reset_stub.vvp) || fail "reset stub crashed"
stub_samples=$(echo "$stub" | sed -n 's/^samples = \([0-9][0-9]*\)$/\1/p' | tail -n 1)
[ -n "$stub_samples" ] && [ "$stub_samples" -gt 0 ] || fail "reset stub printed no samples line"
echo "$stub" | grep -qx "unknown_outputs = $((2 * stub_samples + 1))" || fail "reset count misread its known answer"

bench=$(build/logic/lift_logic_bench) || fail "logic bench crashed"
echo "$bench" | grep -v '^failures = ' >&2
failures=$(echo "$bench" | sed -n 's/^failures = \([0-9][0-9]*\)$/\1/p' | tail -n 1)
[ -n "$failures" ] || fail "logic bench printed no failures line"

reset=$(vvp -n build/logic/reset_test.vvp) || fail "reset test crashed"
echo "$reset" | grep -qx "samples = $stub_samples" || fail "reset test took other samples than its stub"
unknown=$(echo "$reset" | sed -n 's/^unknown_outputs = \([0-9][0-9]*\)$/\1/p' | tail -n 1)
[ -n "$unknown" ] || fail "reset test printed no unknown_outputs line"

echo "failures = $failures"
echo "unknown_outputs = $unknown"
