# CTLE adaptation: the reset setting, not the manual one, on the lines when adapt_en was set from reset

Symptom: in the logic bench's first run of the adaptation cases (benches/logic/tb_logic.cpp, on the module's first,
uncommitted version), the two cases written with a manual setting other than 2 and adapt_en in the same CTLE
write (offset 0 with errors at settings 0 and 2, manual 1; every setting failing, manual 1) never locked and
never searched: CTLE_STATE read setting 2, and the synthetic error window of setting 2 excluded offset 0, so
every word had an error and the lock detector's PRBS condition was never met.

Cause: pl_ctle_adapt's driven setting (cur_q, reset 2) followed the manual setting CTLE[1:0] only while
adapt_en was low. Written together with adapt_en, the manual setting never reached the lines before the
first search, and after a stop or a loss of lock the lines kept whatever the search had left.

Fix (commit a7a3116): in Idle the driven setting follows CTLE[1:0] whenever no search has ended (done low),
so the manual setting stands until the first search and again after a stop, a loss of lock or a start pulse;
the best setting stands only from the end of a search until done falls. The bench's cases then passed
(258 passed, 0 failed).

The same run showed spans one code short at some settings; the cause was the bench's, not the logic's: the
harness took the offset from the two rotators' lines on every cycle, and for one cycle of a two-cycle
boundary step of one rotator (the other stepping in one cycle) the lines differ by one code more, which
the synthetic pattern took for an offset outside its window. The harness now takes the offset once it has
stood two cycles (commented in ideal_loop).
