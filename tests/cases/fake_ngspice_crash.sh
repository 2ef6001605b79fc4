#!/bin/sh
# Stands in for ngspice: answers the version query, then dies by SIGSEGV
# as a crashing simulator would.
if [ "$1" = "-v" ]; then echo "** ngspice-45 : Circuit level simulation program"; exit 0; fi
kill -SEGV $$
