#!/bin/sh
# Writes the raw-file test cases of sika_meas (tests/cases/*.rawfile) by running
# ngspice on raw_rc.sp in this folder. Each case's first line (its Title) names
# this script. The garbled and truncated cases are made by the tests from these.
# The extension is .rawfile, not .raw, so that the project's ignore rules keep them.
set -e
cd "$(dirname "$0")"
ngspice -b raw_rc.sp > /dev/null
ls -l ./*.rawfile
