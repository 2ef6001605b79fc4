#!/bin/sh
# Runs the real ngspice, then adds the warning ngspice prints when a point
# needed gmin stepping (the log checker must fail the job).
ngspice "$@"
rc=$?
echo "Warning: Dynamic gmin stepping completed"
exit $rc
