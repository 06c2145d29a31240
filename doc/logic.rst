Calibration and lock logic
==========================

The logic is not built yet. This page holds the rules that it must follow beyond the plan's
sequence, each found by working a case through the plan. Each rule has a case in the logic's
self-checking bench when that bench lands, and until then it stands on signoff/pending.

Band choice and reach check
---------------------------

The reach check must not judge the chosen band from a 32-cycle count. At ff the slowest band can
run at 540 MHz at vmid, so N = 10 (a target of 40 counts at divide by 8) reads 43 or 44 depending on
the starting phase, and 44 is 10 % off, above the 9 % limit, although vctrl can still reach 500 MHz.
We recount the chosen band over 160 reference cycles before the check (3.2 us more, still inside the
25 us lock time), so one count of quantisation is 0.6 %. The bench runs this case over several
starting phases.

Lock and loss of lock
---------------------

A window that reads more than one count off never sees a small frequency error. With the ring 2 %
slow a 32-cycle window holds 31.36 feedback edges and reads 31 or 32 forever, and at 1 % error two
successive windows often read exactly 32, so lock can also be declared falsely. We keep the signed
count error of every window in an accumulator that is never cleared while locked. Loss of lock is
declared when it reaches two counts in either direction, and lock is declared only after the
accumulator has stayed within one count for 128 reference cycles (2.6 us, which with the recount
above keeps the lock time near 22.5 us). A loop in phase lock has a bounded
accumulator, and any steady frequency error walks it off. The bench holds a model ring 0.5 % and 2 %
off frequency and checks both decisions.

Phase code steps
----------------

Stepping the phase code one step per reference cycle does not by itself stop a runt pulse. With
N = 10 and divide by 8 one code is 500 ps. If the weights move to the next later phase 250 ps after
the shifted clock has risen, the new weighted sum is still negative for another 250 ps, so the
output falls and rises again. The wi and wq bits must therefore change together in the shifted
clock's own domain, about a quarter period after its rising edge, where the old and new sums have the
same sign. The bench sweeps the update time across a whole period and checks the shortest pulse.
