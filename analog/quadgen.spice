* quadgen: polyphase filter and one limiter on each complementary pair
.subckt quadgen inp inn i q ib qb vdd vss

* Each limiter is non-inverting from inp to outp, and i is taken from fib to keep the first cut's polarity.
xfilter inp inn fi fq fib fqb vdd vss polyphase
xlimi fib fi i ib vdd vss limiter
xlimq fqb fq q qb vdd vss limiter
.ends quadgen
