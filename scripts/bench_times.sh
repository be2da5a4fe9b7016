#!/bin/sh
# Wall time of every bench run under a signoff spec folder, from its command file to its log.
set -eu
folder=$1
test -d "$folder" || { echo "bench_times: no run folder $folder" >&2; exit 1; }
echo "bench run times (s):"
find "$folder" \( -name run.log.cmd -o -name command.log.cmd \) | sort | while read -r command; do
    log=${command%.cmd}
    test -f "$log" || { echo "bench_times: no log beside $command" >&2; exit 1; }
    start=$(stat -c %Y "$command")
    end=$(stat -c %Y "$log")
    echo "  ${command#$folder/}: $((end - start))" | sed 's|/run.log.cmd||; s|/command.log.cmd||'
done
