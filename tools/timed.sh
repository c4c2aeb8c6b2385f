#!/usr/bin/env bash
# ---------------------------------------------------------------
# timed.sh : run one build stage and print its time
# ---------------------------------------------------------------

set -u
name="$1"
shift
start=$(date +%s)
"$@"
status=$?
echo "stage ${name}: $(( $(date +%s) - start )) s (exit ${status})"
exit $status
