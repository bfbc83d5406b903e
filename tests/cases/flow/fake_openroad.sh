#!/bin/sh
# Stand-in for openroad in the flow script's tests
if [ "$FAKE_OPENROAD" = error ]; then
    echo "Error: sta.tcl, 6 ORD-0047"
    exit 1
fi
cat "$FAKE_STA_LOG"
