* quadgen: polyphase filter and four limiters
.subckt quadgen inp inn i q ib qb vdd vss
xfilter inp inn fi fq fib fqb vdd vss polyphase
xlimi fi i vdd vss limiter
xlimq fq q vdd vss limiter
xlimib fib ib vdd vss limiter
xlimqb fqb qb vdd vss limiter
.ends quadgen
