#!/bin/sh
# Build the ngspice d_cosim library of the test logic: build/cosim/rivdiv_test_cosim.so
set -eu

root=$(cd "$(dirname "$0")/.." && pwd)
out="$root/build/cosim"
work="$out/rivdiv_test_cosim"

# always from source
rm -rf "$work" "$out/rivdiv_test_cosim.so"
mkdir -p "$work"
cd "$work"

# vlnggen names its output after the first argument ending in .v, so the
# wrapper goes in through a .v link. Verilator reads it as SystemVerilog anyway.
ln -s "$root/rtl/rivdiv_test_cosim.sv" rivdiv_test_cosim.v

# vlnggen exits 0 even when Verilator fails, so we check for the library
ngspice vlnggen -- --top-module rivdiv_test_cosim -Wall \
    rivdiv_test_cosim.v "$root/rtl/rivdiv_test.sv" > vlnggen.log 2>&1 || true

if [ ! -s rivdiv_test_cosim.so ]; then
    tail -n 20 vlnggen.log >&2
    echo "build_cosim: no rivdiv_test_cosim.so, see $work/vlnggen.log" >&2
    exit 1
fi
mv rivdiv_test_cosim.so "$out/rivdiv_test_cosim.so"
echo "built $out/rivdiv_test_cosim.so"
