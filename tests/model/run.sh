#!/usr/bin/env bash
set -uo pipefail
cd "$(dirname "$0")/../.."
build=build/model
mkdir -p "$build"
sources=(model/*.sv)
passed=0
failed=0

pass() { passed=$((passed + 1)); echo "PASS $1: $2"; }
fail() { failed=$((failed + 1)); echo "FAIL $1: $2"; }
# verdict of the command just run: its status, a name and a detail
verdict() { if [[ $1 == 0 ]]; then pass "$2" "$3"; else fail "$2" "$3"; fi; }

# number of one "name = number" line, empty when absent
figure() { awk -v name="$2" '$1 == name && $2 == "=" && NF == 3 { print $3 }' <<<"$1"; }

# true when value is within a relative tolerance of expected
near() {
  awk -v value="$1" -v expected="$2" -v tolerance="$3" 'BEGIN {
    difference = value - expected; if (difference < 0) difference = -difference
    scale = expected < 0 ? -expected : expected
    exit !(value ~ /^[-+0-9.eE]+$/ && difference <= tolerance * scale) }'
}

# magnitude of the discretised first-order pole
pole_gain() {
  awk -v pole="$1" -v f="$2" -v step="$3" 'BEGIN {
    pi = atan2(0, -1); decay = exp(-2 * pi * pole * step); theta = 2 * pi * f * step
    printf "%.17g\n", (1 - decay) / sqrt(1 - 2 * decay * cos(theta) + decay * decay) }'
}

# self-checking tests, two at once
iverilog -g2012 -s cotton_rx_test -o $build/cotton_rx_test.vvp "${sources[@]}" tests/model/cotton_rx_test.sv || exit 1
iverilog -g2012 -s wake_test -o $build/wake_test.vvp "${sources[@]}" tests/model/wake_test.sv || exit 1
iverilog -g2012 -s peak_test -o $build/peak_test.vvp "${sources[@]}" tests/model/peak_test.sv || exit 1
vvp -n $build/peak_test.vvp > $build/peak_test.log 2>&1
peak_status=$?
vvp -n $build/cotton_rx_test.vvp > $build/cotton_rx_test.log 2>&1 &
gain_job=$!
vvp -n $build/wake_test.vvp +wake +amplitude=1e-3 > $build/wake_test.log 2>&1 &
wake_job=$!
wait $gain_job
gain_status=$?
wait $wake_job
wake_status=$?
for test in cotton_rx_test wake_test peak_test; do
  cat $build/$test.log
  counts=$(sed -n "s/^$test: \([0-9]*\) passed, \([0-9]*\) failed$/\1 \2/p" $build/$test.log)
  # a test that ended before its closing line counts as one failure
  counts=${counts:-0 1}
  passed=$((passed + ${counts% *}))
  failed=$((failed + ${counts#* }))
done
[[ $gain_status == 0 ]]; verdict $? "cotton_rx_test exit status" "$gain_status"
[[ $wake_status == 0 ]]; verdict $? "wake_test exit status" "$wake_status"
[[ $peak_status == 0 ]]; verdict $? "peak_test exit status" "$peak_status"

# printed wake lines
wake=$(cat $build/wake_test.log)
for name in before_supply after_supply disabled after_enable; do
  value=$(figure "$wake" if_amplitude_${name}_v)
  [[ -n $value ]]; verdict $? "bench prints if_amplitude_${name}_v" "${value:-missing}"
done

# bench figures, with the parameters of cotton_rx_test
parameters=(lna_a1=10 lna_a3=0 lna_noise_density=0 mixer_gain=2 mixer_a3=0 mixer_pole_hz=520e6
  mixer_feedthrough=0.01 ifbuf_gain=0.5 ifbuf_a3=0 ifbuf_pole_hz=1.5e9 step=1e-12)
iverilog -g2012 -o $build/bench.vvp "${parameters[@]/#/-Pcotton_rx_bench.}" "${sources[@]}" || exit 1
output=$(vvp -n $build/bench.vvp +amplitude=1e-3)
if_amplitude=$(figure "$output" if_amplitude_v)
lo_at_output=$(figure "$output" lo_at_output_v)
expected=$(awk -v m="$(pole_gain 520e6 10e6 1e-12)" -v i="$(pole_gain 1.5e9 10e6 1e-12)" \
  'BEGIN { printf "%.17g\n", 10 * 1e-3 * 2 * m * 0.5 * i }')
near "$if_amplitude" "$expected" 0.005; verdict $? "bench if_amplitude_v" "$if_amplitude, expected $expected"
expected=$(awk -v i="$(pole_gain 1.5e9 2.43e9 1e-12)" 'BEGIN { printf "%.17g\n", 0.01 * 0.6 * 0.5 * i }')
near "$lo_at_output" "$expected" 0.01; verdict $? "bench lo_at_output_v" "$lo_at_output, expected $expected"
pin_amplitude=$(figure "$output" pin_amplitude_v)
[[ $pin_amplitude == 0.001 ]]; verdict $? "bench pin_amplitude_v" "$pin_amplitude"
names=$(sed -n 's/^\([a-z_]*\) = .*/\1/p' <<<"$output" | tr '\n' ' ')
[[ $names == 'if_amplitude_v lo_at_output_v pin_amplitude_v ' ]]; verdict $? "bench prints three figures" "$names"

# same seed, same numbers
iverilog -g2012 -o $build/bench_noisy.vvp "${parameters[@]/#/-Pcotton_rx_bench.}" \
  -Pcotton_rx_bench.lna_noise_density=0.5e-9 -Pcotton_rx_bench.noise_seed=3 "${sources[@]}" || exit 1
first=$(vvp -n $build/bench_noisy.vvp +amplitude=1e-3)
second=$(vvp -n $build/bench_noisy.vvp +amplitude=1e-3)
noisy=$(figure "$first" if_amplitude_v)
[[ -n $noisy && $first == "$second" ]]; verdict $? "bench same seed twice" "$noisy twice"
[[ -n $noisy && $noisy != "$if_amplitude" ]]; verdict $? "bench noise reaches the model" "$noisy against $if_amplitude"

# missing and garbled amplitude
output=$(vvp -n $build/bench.vvp 2>&1)
status=$?
[[ $status != 0 && $output == *'+amplitude=VOLTS is required'* ]]
verdict $? "bench without +amplitude fails" "status $status, $(head -1 <<<"$output")"
for text in abc 1e-3x ''; do
  output=$(vvp -n $build/bench.vvp "+amplitude=$text" 2>&1)
  status=$?
  [[ $status != 0 && $output == *'is not a number'* ]]
  verdict $? "bench with +amplitude='$text' fails" "status $status, $(head -1 <<<"$output")"
done

echo "model-test: $passed passed, $failed failed"
[[ $failed == 0 ]]
