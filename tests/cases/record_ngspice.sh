#!/bin/sh
# Test wrapper: records where and when each ngspice process runs, then runs ngspice. One line
# at its start and one at its end in $SCATHE_NGSPICE_RECORD:
#   start <pid> <ns since epoch> <working folder> HOME=<home> MEAS=<$NGSPICE_MEAS_PRECISION> <args>
#   end <pid> <ns since epoch> <working folder> <ngspice exit code>
# and "clash <pid> <folder>" when another run already holds the folder's marker (a folder made
# with mkdir, which fails when it exists), i.e. two runs at once in one working folder.
d=$(pwd)
echo "start $$ $(date +%s%N) $d HOME=$HOME MEAS=${NGSPICE_MEAS_PRECISION-unset} $*" >> "$SCATHE_NGSPICE_RECORD"
mine=0
if mkdir "$d/.scathe-test-busy" 2>/dev/null; then mine=1; else echo "clash $$ $d" >> "$SCATHE_NGSPICE_RECORD"; fi
ngspice "$@"
rc=$?
[ $mine = 1 ] && rmdir "$d/.scathe-test-busy"
echo "end $$ $(date +%s%N) $d $rc" >> "$SCATHE_NGSPICE_RECORD"
exit $rc
