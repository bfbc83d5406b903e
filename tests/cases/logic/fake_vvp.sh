#!/bin/sh
# Stand-in for vvp in the logic script's tests
case "$FAKE_VVP" in
    crash) kill -SEGV $$ ;;
    fatal) cat "$FAKE_LOGS/bench_fatal.log"; exit 1 ;;
    silent) exit 0 ;;
esac
case "$2" in
    *reset*) cat "$FAKE_LOGS/$FAKE_RESET_LOG" ;;
    *) cat "$FAKE_LOGS/$FAKE_BENCH_LOG" ;;
esac
