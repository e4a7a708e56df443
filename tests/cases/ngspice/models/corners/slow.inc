r9 out 0 12k
