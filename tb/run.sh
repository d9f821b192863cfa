#!/bin/sh
# Sequencer bench around the model and reset test, in Icarus
set -eu

params="${MODEL_PARAMS:-model/params/typ.txt}"
work="${SIGNOFF_DIR:-build/sequencer_tb}"
mkdir -p "$work"

fail() {
  echo "sequencer bench: $1" >&2
  exit 1
}

# The log's own lines go to stderr, so that only the two figures below reach stdout.
run() {
  name=$1
  figure=$2
  shift 2
  status=0
  vvp -n "$work/$name.vvp" "$@" >"$work/$name.log" 2>&1 || status=$?
  grep -v " = " "$work/$name.log" >&2 || true
  [ "$status" -eq 0 ] || fail "$name exited with status $status, see $work/$name.log"
  ! grep -q "^FATAL" "$work/$name.log" || fail "$name stopped on a fatal error"
  value=$(sed -n "s/^$figure = \([0-9][0-9]*\)\$/\1/p" "$work/$name.log")
  [ "$(printf '%s\n' "$value" | grep -c .)" -eq 1 ] || fail "$name printed no single $figure line"
  echo "$figure = $value"
}

[ -r "$params" ] || fail "no model parameters at $params"

# compile
iverilog -g2012 -I model -o "$work/sequencer_tb.vvp" \
  rtl/sequencer.sv model/gopstimbias_model.sv tb/sequencer_tb.sv || fail "sequencer_tb did not compile"
iverilog -g2012 -o "$work/sequencer_reset_tb.vvp" \
  rtl/sequencer.sv tb/sequencer_reset_tb.sv || fail "sequencer_reset_tb did not compile"

# run
run sequencer_tb failures "+model_params=$params"
run sequencer_reset_tb unknown_outputs
