#!/bin/sh
set -u

out=${SIGNOFF_DIR:-build/logic}
mkdir -p "$out"

# COMPILE AND RUN
# simulate NAME TOP FILES... prints the run's log and fails on a compile error or a crash.
simulate() {
  name=$1
  top=$2
  shift 2
  if ! iverilog -g2012 -Wall -o "$out/$name.vvp" -s "$top" "$@" > "$out/$name.build.log" 2>&1
  then
    cat "$out/$name.build.log"
    echo "logic: $name does not compile" >&2
    return 1
  fi
  vvp -n "$out/$name.vvp" > "$out/$name.log" 2>&1
  code=$?
  cat "$out/$name.log"
  if [ "$code" -ne 0 ]; then
    echo "logic: $name exited with $code" >&2
    return 1
  fi
}

# A figure that is missing or printed twice voids the run.
figure() {
  count=$(grep -Ec "^$2 = [0-9]+$" "$out/$1.log")
  if [ "$count" -ne 1 ]; then
    echo "logic: $1 printed $2 $count times" >&2
    return 1
  fi
}

status=0
simulate seq_tb umatrim_seq_tb tb/umatrim_seq_tb.sv tb/umatrim_analog_model.sv rtl/umatrim_seq.sv \
  && figure seq_tb failures || status=1
simulate seq_reset_tb umatrim_seq_reset_tb tb/umatrim_seq_reset_tb.sv rtl/umatrim_seq.sv \
  && figure seq_reset_tb unknown_outputs || status=1
exit $status
