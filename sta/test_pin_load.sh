#!/usr/bin/env bash
set -u

here=$(cd "$(dirname "$0")" && pwd)
root=$(dirname "$here")
script=$here/pin_load.tcl
cases=$root/tests/cases/sta
range=$cases/probe_inv_range.lib
no_range=$cases/probe_inv_no_range.lib

if ! command -v sta > /dev/null; then
  echo "FAIL sta is not on PATH"
  exit 1
fi
for file in "$script" "$range" "$no_range"; do
  if [ ! -f "$file" ]; then
    echo "FAIL missing $file"
    exit 1
  fi
done

work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT
passed=0
failed=0

run() {
  env -u LIB -u CELL -u PIN -u VERILOG -u TOP -u SLEW "$@" WORK_DIR="$work" \
    sta -no_init -no_splash -exit "$script" > "$work/out" 2>&1
}

expect_loads() {
  local name=$1 expected=$2
  shift 2
  if run "$@" && [ "$(cat "$work/out")" = "$expected" ]; then
    passed=$((passed + 1))
  else
    failed=$((failed + 1))
    echo "FAIL $name"
    cat "$work/out"
  fi
}

expect_failure() {
  local name=$1 reason=$2
  shift 2
  if ! run "$@" && grep -q "^pin_load: .*$reason" "$work/out"; then
    passed=$((passed + 1))
  else
    failed=$((failed + 1))
    echo "FAIL $name"
    cat "$work/out"
  fi
}

# derived libraries
sed -e 's/rise_capacitance /edge_a /; s/fall_capacitance /rise_capacitance /; s/edge_a /fall_capacitance /' \
    -e 's/rise_capacitance_range/edge_b/; s/fall_capacitance_range/rise_capacitance_range/; s/edge_b/fall_capacitance_range/' \
    "$range" > "$work/swapped.lib"
sed -e 's/capacitive_load_unit (1, pf)/capacitive_load_unit (1, ff)/' \
    -e 's/(0.0030, 0.0070)/(3.0, 7.0)/; s/(0.0020, 0.0060)/(2.0, 6.0)/' \
    -e 's/capacitance : 0.0045/capacitance : 4.5/; s/capacitance : 0.0050/capacitance : 5.0/' \
    -e 's/capacitance : 0.0040/capacitance : 4.0/; s/"0.001, 0.02, 0.1"/"1, 20, 100"/' \
    -e 's/max_capacitance : 0.1/max_capacitance : 100/' \
    "$range" > "$work/femtofarad.lib"
head -n 60 "$range" > "$work/truncated.lib"
sed 's/cell_rise (delay_3x3)/cell_rise (delay_4x4)/' "$range" > "$work/warning.lib"

# designs
cat > "$work/probe.v" << 'EOF'
module probe_top (in, out);
  input in;
  output out;
  probe_inv probe (.A(in), .Y(out));
endmodule
EOF
cat > "$work/elsewhere.v" << 'EOF'
module probe_top (in, other, out);
  input in, other;
  output out;
  probe_inv probe (.A(other), .Y(out));
endmodule
EOF
printf 'module probe_top (in;\n' > "$work/garbled.v"

expect_loads range "load rise min = 0.003000
load fall min = 0.002000
load rise max = 0.007000
load fall max = 0.006000
lib pin capacitance = 0.007000" LIB="$range" CELL=probe_inv PIN=A

expect_loads no_range "load rise min = 0.005000
load fall min = 0.004000
load rise max = 0.005000
load fall max = 0.004000
lib pin capacitance = 0.005000" LIB="$no_range" CELL=probe_inv PIN=A

expect_loads swapped "load rise min = 0.002000
load fall min = 0.003000
load rise max = 0.006000
load fall max = 0.007000
lib pin capacitance = 0.006000" LIB="$work/swapped.lib" CELL=probe_inv PIN=A

expect_loads femtofarad "load rise min = 3.000000
load fall min = 2.000000
load rise max = 7.000000
load fall max = 6.000000
lib pin capacitance = 7.000000" LIB="$work/femtofarad.lib" CELL=probe_inv PIN=A

expect_loads given_verilog "load rise min = 0.003000
load fall min = 0.002000
load rise max = 0.007000
load fall max = 0.006000
lib pin capacitance = 0.007000" LIB="$range" CELL=probe_inv PIN=A VERILOG="$work/probe.v"

expect_failure lib_unset "LIB is not set" CELL=probe_inv PIN=A
expect_failure cell_unset "CELL is not set" LIB="$range" PIN=A
expect_failure lib_missing "read_liberty" LIB="$work/absent.lib" CELL=probe_inv PIN=A
expect_failure lib_truncated "read_liberty" LIB="$work/truncated.lib" CELL=probe_inv PIN=A
expect_failure lib_warning "Warning" LIB="$work/warning.lib" CELL=probe_inv PIN=A
expect_failure cell_missing "cell probe_buf not found" LIB="$range" CELL=probe_buf PIN=A
expect_failure pin_missing "input pin B not found" LIB="$range" CELL=probe_inv PIN=B
expect_failure pin_output "input pin Y not found" LIB="$range" CELL=probe_inv PIN=Y
expect_failure verilog_missing "read_verilog" LIB="$range" CELL=probe_inv PIN=A VERILOG="$work/absent.v"
expect_failure verilog_garbled "read_verilog" LIB="$range" CELL=probe_inv PIN=A VERILOG="$work/garbled.v"
expect_failure verilog_elsewhere "does not drive" LIB="$range" CELL=probe_inv PIN=A VERILOG="$work/elsewhere.v"
expect_failure top_missing "link_design" LIB="$range" CELL=probe_inv PIN=A VERILOG="$work/probe.v" TOP=probe_other

echo "$passed passed, $failed failed"
[ "$failed" -eq 0 ] && [ "$passed" -gt 0 ]
