#!/bin/sh
# Stand-in for igrav cell-worker, started by tests/workers.rs.
# Arguments: a control file, then --first, --last, --folder and --digest as the parent adds them.
# The control file holds "FAILING MODE SLOW". The worker whose range starts at sample FAILING fails after
# a second, by MODE: kill (SIGKILL to itself), exit (status 3) or nothing (status 0 without samples).
# A worker other than the first sleeps SLOW seconds instead of writing its samples, so it is still
# running when another fails. The control file is read, not passed, so it stays out of the digest.
set -eu

read -r failing mode slow < "$1"
shift
while [ $# -gt 0 ]; do
    case $1 in
        --first) first=$2 ;;
        --last) last=$2 ;;
        --folder) folder=$2 ;;
        --digest) digest=$2 ;;
        *) echo "unknown argument $1" >&2; exit 2 ;;
    esac
    shift 2
done

# Log the start where the test can count it
echo "$first $last" >> "$folder/starts"
echo $$ > "$folder/pid"
echo "stand-in worker: samples $first to $last" >&2

# Fail as asked
if [ "$first" = "$failing" ]; then
    sleep 1
    echo "sample $first"
    echo "sample $first: stand-in failure by $mode" >&2
    case $mode in
        kill) kill -KILL $$ ;;
        exit) exit 3 ;;
        nothing) exit 0 ;;
    esac
fi

# Keep running, under the same process id, until stopped
if [ "$first" != 1 ] && [ "$slow" -gt 0 ]; then
    exec sleep "$slow"
fi

# Write the samples and then the record, each under a temporary name
table="$folder/.samples.csv.tmp"
echo "sample,seed,quantity,pin,related_pin,edge,related_edge,when,slew,load,value" > "$table"
sample=$first
while [ "$sample" -le "$last" ]; do
    echo "$sample,$sample,delay,X,A,rise,rise,,1e-11,5e-16,1.2e-11" >> "$table"
    echo "sample $sample"
    sample=$((sample + 1))
done
mv "$table" "$folder/samples.csv"
rows=$((last - first + 1))
printf '{"first": %s, "last": %s, "digest": "%s", "rows": %s, "peak_kib": %s}\n' \
    "$first" "$last" "$digest" "$rows" "$((2000 - first))" > "$folder/.record.json.tmp"
mv "$folder/.record.json.tmp" "$folder/record.json"
echo "stand-in worker: $rows rows written" >&2
