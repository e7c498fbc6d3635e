# Start study cases

Trials files in the form that `voutrim refine` writes, cut down to the columns that the study reads.

| file | content |
|---|---|
| `found.csv` | the first candidate meeting every margin comes in batch 2, after 18 runs in all; the least such area, 420 um², is held by candidates 5 and 6 |
| `none.csv` | no candidate meets every margin, one run failed and one candidate was left unfinished |
| `garbled.csv` | a count of runs written as a word |
| `unordered.csv` | batch 2 ahead of batch 1 |
| `no_heading.csv` | no first line naming voutrim refine |
| `least_counts.csv` | batch 1 and a failed candidate of 0 runs, the least that the study takes |
| `negative_runs.csv` | a count of -1 runs |
| `batch_zero.csv` | a batch numbered 0 |
| `bad_candidate.csv` | a candidate number that is not a number |
| `misspelt.csv` | the status "meets every margins", which refine never writes |
| `no_status.csv` | no status column |
