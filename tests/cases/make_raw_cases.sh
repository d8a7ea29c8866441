#!/bin/sh
# Writes the raw-file test cases of sika_meas (tests/cases/*.rawfile) by running
# ngspice on raw_rc.sp in this folder. Each case's first line (its Title) names
# this script. The garbled and truncated cases are made by the tests from these.
# The extension is .rawfile, not .raw, so that the project's ignore rules keep them.
set -e
cd "$(dirname "$0")"
root=$(cd ../.. && pwd)

# The kit's ngspice settings, as signoff's run folders have them; the run fails
# unless the session reports ngbehavior = hsa.
init=$(mktemp -d)
trap 'rm -rf "$init"' EXIT
PYTHONPATH=$root python3 -c 'import sys; from sika_meas.bench import write_kit_spiceinit; write_kit_spiceinit(sys.argv[1])' "$init"
SPICE_USERINIT_DIR=$init ngspice -b raw_rc.sp > "$init/ngspice.log" 2>&1
if ! grep -qx 'ngbehavior = hsa' "$init/ngspice.log"; then
  cat "$init/ngspice.log" >&2
  echo "make_raw_cases.sh: ngspice ran without the kit's settings (ngbehavior is not hsa)" >&2
  exit 1
fi
ls -l ./*.rawfile
