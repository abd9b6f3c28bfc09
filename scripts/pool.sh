#!/usr/bin/env bash
# pool.sh < JOBS: run job lines "cost<TAB>command" (cost: estimated seconds; command: one shell
# command line), the longest first, IVTRAK_JOBS (default nproc) at once. Exits 0; each job
# leaves its own evidence (logs, result files) for the stage that reads it.
jobs=${IVTRAK_JOBS:-$(nproc)}
sort -t "$(printf '\t')" -k1,1 -g -r | cut -f2- | xargs -P "$jobs" -d '\n' -I{} sh -c '{}'
exit 0
