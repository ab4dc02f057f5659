Design review
=============

The plan was reviewed once before any circuit existed, by reading and hand
calculation only. A second reading of the plan against the specification
followed, and its cases are the last two rows. Each finding below names the
run or test that covers it and what that run showed. Figures come from the
schematic netlists; the run names are the ``signoff`` runs of the models
configuration (``signoff run signoff/pop_slew.toml``) unless a row says
otherwise.

.. list-table::
   :header-rows: 1
   :widths: 5 28 10 25 16 16

   * - ID
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Test or run
     - Result
RESULTS_TABLE
