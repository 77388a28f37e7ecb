Latch decisions set by integration error
========================================

At the default reltol of 1e-3 with a 0.5 ns step, the middle latch of the nominal macro at tt decided 000010010,
001111111 and 111101111 over nine clocks at fixed inputs of -1, 0 and +1 mV. The latch sees about 8 mV there,
and the local truncation error that ngspice accepts at that tolerance is of the same order as the imbalance that
starts the regeneration, so the decision followed the time steps and not the circuit. The same error scattered
every transition of the ramp and offset benches, and most at ff_hot, where the offset bench gave a 30-sample sigma
of 4.06 mV. The cycle-to-cycle changes that had stood as an open question in the offset row were this error.

Every simulation of signoff/soave.toml now runs with the gear method and reltol 1e-4 ([spice] options, so the
noise bench gets them too, while KLU stays in the transient decks, because .noise does not run with it).

The trapezoidal rule at reltol 1e-4 was tried first. Tightened tenfold to 1e-5 on the schematic of commit 5753edd,
it moved no transition of a ramp at ff_hot (-40.290 to 41.787 mV, ramp step 0.497 mV), and moved the centre offset
of two mismatch samples at tt and two at ff_hot by at most 0.094 mV, one step of that search, with the nominal
devices unmoved at tt and ff_hot. But a mismatch sample at tt then alternated 1010 at a fixed input near its
threshold, and gave all ones or all zeros there with gear at the same tolerance, so the alternation was the
trapezoidal rule's ringing and gear was taken.

Convergence runs for the setting kept, gear at 1e-4 against 1e-5, with the extracted preamplifier (commit 31e3503
with the offset bench of the next commit):

.. list-table::
   :header-rows: 1

   * - Run
     - reltol 1e-4
     - reltol 1e-5
     - Largest move
   * - ramp at ff_hot, 15 transitions
     - -40.788 to 41.290 mV
     - the same, but one transition at 28.357 against 27.859 mV
     - one ramp step (0.497 mV)
   * - offset, nominal devices, tt and ff_hot
     - -0.188, 0.188 mV
     - -0.188, 0.188 mV
     - 0
   * - offset, samples 1 and 2, tt
     - -2.438, 0.938 mV
     - -2.438, 0.938 mV
     - 0
   * - offset, samples 1 and 2, ff_hot
     - -2.813, 1.313 mV
     - -2.813, 1.313 mV
     - 0

The search resolves 0.375 mV, a ramp step at tt. The runs were made with `signoff sim` on a copy of the
configuration that differs only in reltol, and the nominal offsets by rerunning the deck of sample 1 with the
mismatch switch off. A ramp at ff_hot took 15.5 minutes at 1e-4 and 25 minutes at 1e-5 while the machine was
shared with other runs.

A second effect is not integration error. Near its threshold the latch's decision still depends on its input
over the clocks before: a sample searched to 0.094 mV decided 0 at the lower end of its final bracket during the
search and 1 when the end was decided again after other levels. Any end of a final bracket can lie within
microvolts of the threshold, so the offset search checks the levels one bracket width (0.375 mV) outside the
middle of its final bracket instead, at once and five clocks later (row offset_search_repeats).
