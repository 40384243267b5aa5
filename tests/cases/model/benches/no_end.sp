no_end: a deck whose last line is not .end
v1 a 0 1
r1 a 0 1k
