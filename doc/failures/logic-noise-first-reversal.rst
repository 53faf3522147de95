Nulling logic: at the noise limit and the least reach some nulls ended 3 codes off
==================================================================================

The logic bench runs null_search around the real-number model with the specification's worst
figures, 20 uV rms of noise on each held sample against 12.9 uV a code. That is 1.55 codes rms,
against the 0.87 codes rms of the former Icarus test. With the first search, whose fine steps were
votes of five samples, one of the bench's 1000 seeded noisy nulls ended 3 codes from its target (a
gauge 60.6 Ohm high, code 242 against 245). The same bench with 10 000 noisy nulls left 45 nulls
3 codes off and none further.

Cause
-----

The cause was in the fine walk, not in its length. We logged where the successive approximation
left each of the 10 000 nulls, in a copy of the bench with one more $display. All 45 misses ended 3
codes below their targets, and 35 of them had left the coarse search 2 or 3 codes below, well
inside the four fine steps. The walk ended at the first vote that reversed its direction, so a
wrong vote down, taken 2 codes below the null, ended the search 3 codes below it. With 1.55 codes
rms on each sample, a vote of five taken 2 codes from the null goes the wrong way about once in
120 times (the binomial sum for a single-sample error of 10%).

Longer votes only thin the tail. A Python model of the search (200 000 nulls with the same noise,
uniform over codes 3 to 252) gave these rates of nulls more than 2 codes off.

| fine steps | nulls more than 2 codes off | longest search |
|---|---|---|
| votes of five, stop at the first reversal | 43 in 10 000 | 32 periods |
| votes of seven | 17 in 10 000 | 40 periods |
| votes of nine | 6 in 10 000 | 49 periods |
| votes of five, a reversal confirmed by a second vote | 56 in 10 000 | 47 periods |
| one code a sample for 20 samples, rounded average of the last 16 | none in 200 000 (1 in 100 000 with no settling samples) | 28 periods |

Fix
---

After the successive approximation the walk now moves one code on every sample, up while vout is
above vmm and down while it is below. It takes four samples to reach the null from where the coarse
search left it, and the result is the rounded average of the codes that it visits over the next
16. Near the null the walk dithers about it, and the average of 16 samples finds it to a fraction
of a code even at 1.55 codes rms. A search now takes 28 periods, every time. range_err is asserted
when the walk sat at code 0 or 255 pushing outward in more than half of the window, and the code
then goes to that rail.

With the fix the logic bench's 1000 noisy nulls end 613 on their target, 376 one code off, 11 two
codes off and none further (logic bench at commit 15b30a1, 53 s). The same bench with 10 000
noisy nulls ended 6110 on their target, 3815 one code off, 75 two codes off and none further.
Every noiseless case still passes, the non-monotonic DAC steps included.
