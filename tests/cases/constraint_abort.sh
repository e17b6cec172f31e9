#!/bin/sh
# Stand-in for ngspice that fails every deck, so tests/constraint.test can
# count the reruns of an aborted deck. It prints CONSTRAINT_MESSAGE and
# appends one line per deck to CONSTRAINT_COUNT.
if [ "$1" = "--version" ]; then
    echo "******  ngspice-45 stand-in"
    exit 0
fi
echo deck >> "$CONSTRAINT_COUNT"
echo "$CONSTRAINT_MESSAGE"
exit 1
