#!/bin/sh
# Stand-in for igrav cell-worker, started by tests/workers.rs.
# Arguments: a control file and the digest of the point list, then --samples, --folder, --finished, --digest
# and --deck-digest as the parent adds them.
# The control file holds "FAILING MODE SLOW". Each sample is kept as igrav keeps it (table, then record,
# each under a temporary name) and then announced. The worker that holds sample FAILING fails there after
# a second, by MODE: kill (SIGKILL to itself), exit (status 3) or nothing (status 0 without the rest).
# A worker other than w0 that does not hold FAILING keeps two samples and then sleeps SLOW seconds, so
# it is still running when another fails. The control file is read, not passed, so it stays out of the
# digest. Every sample run is added to the file "ran" beside the control file. Sample k has seed k.
set -eu

control=$1
points=$2
read -r failing mode slow < "$control"
ran="$(dirname "$control")/ran"
shift 2
while [ $# -gt 0 ]; do
    case $1 in
        --samples) list=$2 ;;
        --folder) folder=$2 ;;
        --finished) finished=$2 ;;
        --digest) digest=$2 ;;
        --deck-digest) deck=$2 ;;
        *) echo "unknown argument $1" >&2; exit 2 ;;
    esac
    shift 2
done

# Log the start where the test can count it
echo "$list" >> "$folder/starts"
echo $$ > "$folder/pid"
echo "stand-in worker: samples $list" >&2

# Expand the list, for example 3-5,9 to 3 4 5 9
samples=
sleeper=yes
[ "${folder##*/}" != w0 ] && [ "$slow" -gt 0 ] || sleeper=no
for part in $(echo "$list" | tr , ' '); do
    sample=${part%-*}
    while [ "$sample" -le "${part#*-}" ]; do
        samples="$samples $sample"
        [ "$sample" != "$failing" ] || sleeper=no
        sample=$((sample + 1))
    done
done

kept=0
for sample in $samples; do
    # Fail as asked
    if [ "$sample" = "$failing" ]; then
        sleep 1
        echo "sample $sample: stand-in failure by $mode" >&2
        case $mode in
            kill) kill -KILL $$ ;;
            exit) exit 3 ;;
            nothing) exit 0 ;;
        esac
    fi

    # Keep the rows and then the record, each under a temporary name
    table="$finished/.sample-$sample.csv.tmp"
    echo "sample,seed,quantity,pin,related_pin,edge,related_edge,when,slew,load,value" > "$table"
    echo "$sample,$sample,delay,X,A,rise,rise,,1e-11,5e-16,1.${sample}e-11" >> "$table"
    echo "$sample,$sample,delay,X,A,fall,fall,,1e-11,5e-16,2.${sample}e-11" >> "$table"
    table_sha256=$(sha256sum "$table" | cut -d ' ' -f 1)
    mv "$table" "$finished/sample-$sample.csv"
    printf '{"sample": %s, "digest": "%s", "deck_sha256": "%s", "seed": %s, "points_sha256": "%s", "rows": 2, "table_sha256": "%s", "peak_kib": %s}\n' \
        "$sample" "$digest" "$deck" "$sample" "$points" "$table_sha256" "$((2000 - sample))" > "$finished/.sample-$sample.json.tmp"
    mv "$finished/.sample-$sample.json.tmp" "$finished/sample-$sample.json"
    echo "$sample" >> "$ran"
    echo "sample $sample"
    kept=$((kept + 1))

    # Keep running, under the same process id, until stopped
    if [ "$sleeper" = yes ] && [ "$kept" = 2 ]; then
        exec sleep "$slow"
    fi
done
echo "stand-in worker: $kept samples kept" >&2
