* quadgen: polyphase filter and one limiter on each complementary pair
.subckt quadgen inp inn i q ib qb ib_quad vdd vss

* Each limiter is non-inverting from inp to outp, and i is taken from fib to keep the first cut's polarity.
xfilter inp inn fi fq fib fqb vdd vss polyphase
xtail ib_quad vtail vdd vss quad_bias
xlimi fib fi i ib vtail vdd vss limiter
xlimq fqb fq q qb vtail vdd vss limiter
.ends quadgen
