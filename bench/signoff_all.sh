#!/usr/bin/env bash
# make signoff-all: every cell at every corner, the own gates and signoff run signoff/sg13g2.toml.
set -uo pipefail
cd "$(dirname "$0")/.."
corners=$1
cells=$2
jobs=$3
report=build/signoff-all.txt
mkdir -p build

commit=$(git rev-parse --short HEAD 2>/dev/null || echo "no git")
if [ -n "$(git status --porcelain --untracked-files=no 2>/dev/null)" ]; then
  commit="$commit with uncommitted changes"
fi
status=0
lines=""
part() {
  local name=$1
  shift
  local start=$SECONDS
  echo "signoff-all: $name"
  if "$@"; then
    lines="$lines
$(printf '%-28s %6d s  pass' "$name" $(( SECONDS - start )))"
  else
    status=1
    lines="$lines
$(printf '%-28s %6d s  FAIL (exit status above)' "$name" $(( SECONDS - start )))"
  fi
}

part "library" make lib CORNERS="$corners" CELLS="$cells" JOBS="$jobs"
part "own gates" make -k -j"$jobs" check CORNERS="$corners"
part "signoff run" bash -o pipefail -c 'signoff run signoff/sg13g2.toml | tee build/signoff-all.signoff.txt'
verdict=$(tail -n 1 build/signoff-all.signoff.txt 2>/dev/null || echo "no signoff output")

{
  echo "make signoff-all at commit $commit on $(hostname), $(nproc) cores, $jobs jobs, $(date -u +%Y-%m-%dT%H:%MZ)"
  echo "cells: $cells"
  echo "corners: $corners"
  echo "$lines" | sed '/^$/d'
  echo "signoff: $verdict"
  echo "in all: $SECONDS s"
} > "$report"
cat "$report"
exit $status
