#!/bin/sh
# Test wrapper: records one line per ngspice process in $SCATHE_NGSPICE_COUNT, then runs ngspice.
echo "$$ $*" >> "$SCATHE_NGSPICE_COUNT"
exec ngspice "$@"
