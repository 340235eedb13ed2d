Design review
=============

The plan was reviewed twice before design work. The first review found nine faults (R1 to R9),
each of which changed the plan. The second review worked six more cases through the plan and
the specification by hand (S1 to S6). The table keeps each case, how bad it is, what was done
and which test or run covers it. A row marked *open* is not covered yet and stands in
signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
REVIEW_ROWS
