#!/usr/bin/env bash
# rtl/tb/seq.sh: the sequencer's logic benches in Icarus (signoff command bench 'seq', make seq).
#   nyacap_seq_tb        self-checking bench around the model (rtl/tb/nyacap_seq_tb.sv), on the RTL and on
#                        the synthesised gate netlist (build/rtl/nyacap_seq.v, kit Verilog cell models, as the
#                        Makefile's SEQ_VVP rule compiles it: make rtl)
#   nyacap_seq_reset_tb  reset test failing on any unknown output (rtl/tb/nyacap_seq_reset_tb.sv), on both
# Prints 'failures = N' (sum of both self-checking runs) and 'unknown_outputs = N' (sum of both reset runs),
# then each run's time. Exits non-zero if Icarus fails or a run does not reach its end line.
# Run from the project root; work in $SIGNOFF_DIR, else build/seq.
set -euo pipefail
root=$(pwd)
test -f "$root/rtl/nyacap_seq.sv" || { echo "seq: run from the project root"; exit 2; }
: "${PDK_ROOT:=/opt/pdk}"
IVERILOG=${IVERILOG:-iverilog}
VVP=${VVP:-vvp}
work=${SIGNOFF_DIR:-$root/build/seq}
mkdir -p "$work"
hd="$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/verilog"
gates="$root/build/rtl/nyacap_seq.v"
model="$root/model/nyacap_model.sv"
params="$root/tests/cases/model_params_nominal.txt"
for f in "$gates" "$model" "$params" "$hd/primitives.v" "$hd/sky130_fd_sc_hd.v"; do
    test -s "$f" || { echo "seq: missing $f (make rtl builds the gate netlist)"; exit 1; }
done
# The gate netlist as the Makefile's SEQ_VVP rule compiles it: functional cell models, 1 ps unit delay.
rtl=("$root/rtl/nyacap_seq.sv")
gl=(-DFUNCTIONAL -DUNIT_DELAY=#0.001 "$hd/primitives.v" "$hd/sky130_fd_sc_hd.v" "$gates")

# run NAME TOP END_LINE SOURCES...: compile, run, require the end line; the log is $work/NAME.log
run() {
    local name=$1 top=$2 end=$3; shift 3
    local t0 t1
    if ! "$IVERILOG" -g2012 -s "$top" -o "$work/$name.vvp" "$@" > "$work/$name.compile.log" 2>&1; then
        cat "$work/$name.compile.log"; echo "seq: Icarus failed to compile $name"; exit 1
    fi
    t0=$(date +%s.%N)
    if ! "$VVP" -n "$work/$name.vvp" +params="$params" +noise=0 +seed=1 > "$work/$name.log" 2>&1; then
        tail -n 20 "$work/$name.log"; echo "seq: Icarus run $name failed"; exit 1
    fi
    t1=$(date +%s.%N)
    grep -E '^(FAIL|UNKNOWN|INFO|seq_mean)' "$work/$name.log" | sed "s/^/$name: /" | head -n 60 || true
    if [ "$(tail -n 2 "$work/$name.log" | grep -c -x "$end")" != 1 ]; then
        tail -n 20 "$work/$name.log"; echo "seq: $name did not reach its end line '$end'"; exit 1
    fi
    echo "${name}_run_s = $(awk -v a="$t0" -v b="$t1" "BEGIN { printf \"%.2f\", b - a }")"
}
# count NAME KEY: the one 'KEY N' line of a run's log
count() {
    local n
    n=$(grep -E "^$2 [0-9]+$" "$work/$1.log" | awk '{print $2}')
    [ "$(echo "$n" | grep -c .)" = 1 ] || { echo "seq: no single '$2 N' line in $1.log"; exit 1; }
    echo "$n"
}

tb="$root/rtl/tb/nyacap_seq_tb.sv"
rtb="$root/rtl/tb/nyacap_seq_reset_tb.sv"
run bench_rtl   nyacap_seq_tb       seq_bench_end   "${rtl[@]}" "$model" "$tb"
run bench_gates nyacap_seq_tb       seq_bench_end   "${gl[@]}"  "$model" "$tb"
run reset_rtl   nyacap_seq_reset_tb reset_bench_end "${rtl[@]}" "$rtb"
run reset_gates nyacap_seq_reset_tb reset_bench_end "${gl[@]}"  "$rtb"

f_rtl=$(count bench_rtl seq_failures);   f_gl=$(count bench_gates seq_failures)
u_rtl=$(count reset_rtl reset_unknown_outputs); u_gl=$(count reset_gates reset_unknown_outputs)
echo "failures_rtl = $f_rtl"
echo "failures_gates = $f_gl"
echo "unknown_outputs_rtl = $u_rtl"
echo "unknown_outputs_gates = $u_gl"
echo "failures = $((f_rtl + f_gl))"
echo "unknown_outputs = $((u_rtl + u_gl))"
