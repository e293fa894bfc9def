Design review
=============

The plan was reviewed twice before design work, by reviewers who saw only the
requirements and the plan and worked concrete cases through it. Each finding
below has the failing case, its severity, the fix or the reason for none, and
the test or run that covers it now. R1 to R10 come from the first review, S1
to S4 from the second. D1 to D5 were found during the first cut of the
design and are kept here in the same form. Figures name their run and are
from the schematic unless the row says otherwise. No layout has been drawn,
so nothing here is from an extracted netlist yet.

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 30 23

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
REVIEW_ROWS
