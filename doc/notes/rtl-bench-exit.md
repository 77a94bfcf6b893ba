# Logic bench stopped instead of reporting its failures

**Seen.** With the planted fault decide_from_amp_hi, the logic_bench row gave no value, so the fault was not counted as caught.

**Cause.** The Icarus testbench ended with $fatal when a case failed. The non-zero exit made the run an error rather than a failed row.

**Fix.** The testbench prints failures and unknown_outputs and always finishes normally. The rows judge the counts.
