#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# test_drc_item.sh: cases for drc_item.py
# ----------------------------------------------------------------------------
set -u
cases=tests/cases/drc_reports
passed=0 failed=0
expect() {
  local want=$1; shift
  python3 tests/faults/drc_item.py "$@" >/dev/null
  local got=$?
  if { [ "$want" = ok ] && [ $got -eq 0 ]; } || { [ "$want" = bad ] && [ $got -ne 0 ]; }; then
    passed=$((passed + 1))
  else
    failed=$((failed + 1)); echo "wrong verdict: $want for $*"
  fi
}

expect ok  $cases/pass.json dly_se_x1 pass
expect bad $cases/pass.json dly_se_x1 fail
expect ok  $cases/fail.json dly_se_x1/Gat.b fail
expect bad $cases/fail.json dly_se_x1 pass
expect bad $cases/garbled.json dly_se_x1 pass
expect bad $cases/no_drc.json dly_se_x1 pass
expect bad $cases/nokit.json dly_se_x1 pass
expect bad $cases/pass.json dly_se_x1

echo "$passed passed, $failed failed"
[ $failed -eq 0 ]
