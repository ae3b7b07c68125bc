# KLayout runs that share /tmp

## Failure

In the first CI run with bias_ref drawn, the switch-polarity fault's build failed, and signoff counted it as no catch. The build log reads `FileNotFoundError: [Errno 2] No such file or directory: '/tmp/bondpad_code_pre.py'`, raised from the kit's PCell library as KLayout started, and the layout script then stopped on a missing PCell.

## Cause

At start-up the kit's PCell library writes a preprocessed copy of some PCell modules to the temporary folder under a fixed name, imports it and deletes it. signoff builds the faults of a configuration side by side, and four of them ran `make sch gds` at once, so one KLayout deleted the file that another was about to import. The cell configurations that CI runs beside the whole LNA's start KLayout too.

## Fix

The library takes the folder from TMPDIR. The Makefile runs every KLayout with TMPDIR in the tree's own build/tmp, so each fault's copy has its own, and .ci/run gives each signoff configuration a TMPDIR of its own. The layout fault of lna_cancel builds with `make gds` for the same reason.
