# CPU time of the ngspice above this script
pid=$PPID
while [ "$(cat /proc/$pid/comm)" != ngspice ]; do
    pid=$(cut -d ' ' -f 4 /proc/$pid/stat)
    if [ "$pid" -le 1 ]; then
        echo "cpu_self: no ngspice above this script"
        exit 1
    fi
done
awk -v ticks="$(getconf CLK_TCK)" '{ printf "ngspice own CPU time: %.3f s\n", ($14 + $15) / ticks }' /proc/$pid/stat
