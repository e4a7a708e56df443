r9 out 0 10k
