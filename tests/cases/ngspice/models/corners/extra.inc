r8 out 0 100k
