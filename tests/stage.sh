#!/usr/bin/env bash
# runs one stage of make test and prints its wall time
name=$1
shift
start=$(date +%s)
echo "== $name"
"$@"
status=$?
echo "== $name took $(( $(date +%s) - start )) s, exit $status"
exit $status
