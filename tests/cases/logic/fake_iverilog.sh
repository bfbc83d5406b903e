#!/bin/sh
# Stand-in for iverilog in the logic script's tests
if [ "$FAKE_IVERILOG" = error ]; then
    echo "rtl/tmctl.sv:12: syntax error"
    exit 1
fi
while [ $# -gt 0 ]; do
    if [ "$1" = -o ]; then
        shift
        : > "$1"
    fi
    shift
done
exit 0
