#!/usr/bin/env bash
# ------------------------------------------------------------------------------
# record_run.sh    Run commands and record their output and time
# ------------------------------------------------------------------------------
# The record keeps failures too: a command's exit status is written, not acted on.
set -u

record=$1
shift
mkdir -p "$(dirname "$record")"

# The tree is read before the record is rewritten, and records under runs/,
# this one or another being written, do not count as a change. The record
# itself is not named, because a path outside the tree makes git fail.
commit=$(git rev-parse --short HEAD 2>/dev/null || echo none)
git diff --quiet HEAD -- . ":(exclude)runs" 2>/dev/null || commit="$commit with uncommitted changes"
{
  echo "# $(basename "$record") written by scripts/record_run.sh on $(date -u +%Y-%m-%d)"
  echo "# commit: $commit"
  echo "# host: $(nproc) cores"
} > "$record"

for command in "$@"; do
  start=$(date +%s)
  echo "\$ $command" >> "$record"
  bash -c "$command" >> "$record" 2>&1
  status=$?
  echo "# exit status $status, $(( $(date +%s) - start )) s wall" >> "$record"
done
cat "$record"
