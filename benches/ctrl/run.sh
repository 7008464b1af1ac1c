#!/usr/bin/env bash
# ctrl: the control logic's Icarus benches on rtl/ctrl.sv (the command bench `ctrl` of signoff/jialf.toml).
#   benches/ctrl/ctrl_tb.sv        self-checking bench          -> failures = N
#   benches/ctrl/ctrl_reset_tb.sv  reset test, unknown outputs  -> reset_x = N
# Works in $SIGNOFF_DIR (or build/ctrl). A missing iverilog, a compile error, or a bench that ends without
# its end line (a time-out, a crash) exits non-zero; failures found by a bench are figures, exit 0.
set -euo pipefail
cd "$(dirname "$0")/../.."
out=${SIGNOFF_DIR:-build/ctrl}
mkdir -p "$out"
for tool in iverilog vvp; do
  command -v "$tool" >/dev/null || { echo "ctrl: $tool is not installed" >&2; exit 1; }
done

run() {  # run NAME: compile and simulate benches/ctrl/NAME.sv with the RTL; the log is $out/NAME.log
  iverilog -g2012 -Wall -o "$out/$1.vvp" rtl/ctrl.sv "benches/ctrl/$1.sv"
  vvp -n "$out/$1.vvp" > "$out/$1.log"
  grep -E '^(FAIL|UNKNOWN)' "$out/$1.log" | head -20 || true
}
# end LOG KEY: the number after "KEY = " on the bench's end line, or exit 1 if the line is missing
end() {
  local v
  v=$(sed -nE "s/^[a-z_]+: end, .*\\b$2 = ([0-9]+)(,.*)?\$/\\1/p" "$1")
  [ -n "$v" ] || { echo "ctrl: no end line in $1 (the bench ended early)" >&2; tail -5 "$1" >&2; exit 1; }
  echo "$v"
}

run ctrl_tb
run ctrl_reset_tb
checks=$(end "$out/ctrl_tb.log" checks)
fails=$(end "$out/ctrl_tb.log" failures)
samples=$(end "$out/ctrl_reset_tb.log" samples)
unknown=$(end "$out/ctrl_reset_tb.log" unknown)
[ "$checks" -gt 0 ] && [ "$samples" -gt 0 ] || { echo "ctrl: a bench checked nothing" >&2; exit 1; }
echo "checks = $checks"
echo "failures = $fails"
echo "reset_samples = $samples"
echo "reset_x = $unknown"
