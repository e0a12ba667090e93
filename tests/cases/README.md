# Cases of the cocotb bench `logic`

Inputs of the cocotb bench (benches/logic.py, tb/test_logic.py), written by the project: one CSV
file a group, `#` lines are comments, the first other line names the columns. Frequencies in GHz,
times as the column names say. Each row is one case (a sweep row of `range.csv` is one case a
frequency); the bench counts a case that did not run as failed. What each group expects is at the
head of its file and in doc/cocotb.md.
