Nulling logic: at the noise limit and the least reach some nulls end 3 codes off
================================================================================

The logic bench runs null_search around the real-number model with the specification's worst
figures, 20 uV rms of noise on each held sample against 12.9 uV a code. That is 1.55 codes rms,
against the 0.87 codes rms of the former Icarus test. Of the bench's 1000 seeded noisy nulls one
ended 3 codes from its target (a gauge 60.6 Ohm high, code 242 against 245). The same bench with
10 000 noisy nulls, everything else equal, left 45 nulls 3 codes off and none further.

The cause is in the fine walk, not in its length. We logged where the successive approximation left
each of the 10 000 nulls, in a copy of the bench with one more $display. All 45 misses ended 3
codes below their targets, and 35 of them had left the coarse search 2 or 3 codes below, well
inside the four fine steps. The walk ends at the first vote that reverses its direction. A wrong
vote down, taken 2 codes below the null, then ends the search 3 codes below it. As the first vote
it steps the code down before the next vote reverses. After a step up the reversal itself goes back
one code, because the search keeps the last code with vout above vmm. With 1.55 codes rms on each
sample, a vote of five taken 2 codes from the null goes the wrong way about once in 120 times (the
binomial sum for a single-sample error of 10%).

No fix has been chosen, and null_search is unchanged. The noise case stays in the logic bench as a
miss, and rows logic_bench and logic_null stay open until the voting is settled.
