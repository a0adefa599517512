# OTA layout written after a failed PCell

## Failure

An early run of `klayout -zz -r layout/ota.py` printed a Python traceback from the kit's via_stack PCell, yet wrote build/layout/ota.gds and exited with status 0. The capacitor's via stacks were empty in that GDS.

## Cause

KLayout reports an exception raised inside a PCell and goes on with an empty cell. The stack's via counts had been passed as strings, which that PCell compares with integers. A script run with `klayout -zz -r` that raises SystemExit with a message also ends with status 0.

## Fix

Via counts are passed as integers. layout/ota.py stops with status 1 when a PCell comes back empty or when the sizes cannot be drawn (for example when xm5 and xm7 do not share one finger width), and it reports through its own fail function, since SystemExit with a message would not fail the build.
