Coaxtune design review table
============================

1. Scope
--------

The design review of Coaxtune had three rounds. The first read the plan
before any circuit existed (R1 to R9). The second read the first whole circuit
at transistor level (R10 to R19). The third read the plan for the drawn core,
the model and the logic (R20 to R25). Each finding needs a test or run that
shows it handled. This table names that test or run and its result.

Results are from the run named in each row. Unless a row says otherwise, the
whole-filter figures come from the clean-clone ``signoff run
signoff/coaxtune.toml`` of ``make test`` (recorded in the README), with OTA3
simulated from its Magic extraction and the other blocks as schematics.
Severity is high where a locked row failed or would have failed, medium where
a margin or a claim was wrong, and low for the rest.

2. Findings
-----------

The table below gives each finding with its failing case, its severity, the
fix or the reason for none, and the test or run with its result.

.. list-table::
   :header-rows: 1
   :widths: 4 24 7 30 35

   * - 
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run, and result
@@ROWS@@
