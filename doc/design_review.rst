Design review
=============

The plan of Euplo was reviewed twice by reading and hand calculation. The first round and its fixes
are kept in the project's review table (docs/review.md, findings DR1 to DR9). This page keeps the
cases of the second round that held for the plan, with their severity, the fix and the run that
covers each.

.. list-table::
   :header-rows: 1
   :widths: 30 10 35 25

   * - Failing case
     - Severity
     - Fix
     - Test or run
   * - No row checked the trim code that the logic really reaches. A channel that answers an Ib2
       step slower than the 20 us bit period (15 us time constant) leaves Ib2 high when bit 4 is
       decided, so the logic can end at 15 where the DC search finds 18: 0.2 dB more intercept
       error, while the intercept bench, cal.done_us and the 1 dB transfer row all still pass.
     - High: the shipped error could exceed the intercept limit unseen.
     - The cal bench runs the DC search and the logic on the same circuit and prints the logic's
       code less the search's; a row of the project's own configuration holds it within 1 LSB at
       every corner. A known current into the Ib2 node moves the correct code to 18 and to 47, the
       codes reached after the largest steps around the MSB decision.
     - Row cal_code (signoff/euplo.toml), bench cal at tt, ss_cold and ff_hot with skew 0, 15
       and -15 LSB. At the schematic the logic's code equals the search's in all nine runs.
