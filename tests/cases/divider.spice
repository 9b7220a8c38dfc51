* two resistors for the cache tests
.subckt divider top bottom
r1 top mid 1k
r2 mid 0 1k
.ends divider
