DIETRA design review
====================

The plan was reviewed three times before and during the work: R1 to R10 on the first plan,
nothing simulated; C1 and C2, a second review of the plan; R11 to R21 on the first cut's
runs and on revision 2 of the plan (the comparator's copy cascodes, keeper level, gain-error
budget, N = 8, the drawn array). Each finding's failing case, severity, fix (or the reason
for none), the test or run that answers it, and what that run showed. Corners: tt (1.8 V,
27 C), ss_cold (ss, 1.62 V, -40 C), ff_hot (ff, 1.98 V, 125 C); I_REF 5 and 20 uA. Runs:
``signoff sim signoff/dietra.toml BENCH --corner C --at iref=I`` and the whole
``signoff run`` of both configurations on 2026-12-24 (`RUN` below), on the extracted array
unless a row says schematic; crossings: ``make crossings`` (schematic), doc/crossings.md.
Design failures met on the way, with cause and fix: doc/design_notes.md (notes 1 to 16).

Severity: *high* breaks a binding row at some corner; *medium* eats a budget or a project
row; *low* a figure or a check of the process.

.. list-table::
   :header-rows: 1
   :widths: 5 22 7 22 20 24

   * - #
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Test or run
     - What it showed
