* monitor_front: the monitor's phase buffers and averagers, all that it puts on the four phases
.subckt monitor_front i q ib qb avg avgm ai aq aib aqb vdd vss

* local phases, inverted, so each phase carries only an inverter's gate
xbuf_i i ni vdd vss monitor_buffer
xbuf_q q nq vdd vss monitor_buffer
xbuf_ib ib nib vdd vss monitor_buffer
xbuf_qb qb nqb vdd vss monitor_buffer

* spacing averagers, nib standing for i and so on
* With q and qb exchanged the second pair reads the complement. The comparator takes the difference,
* in which the switches' delays and any duty error shared by a complementary pair cancel.
xspacing nib nqb ni nq avg vdd vss monitor_spacing
xspacingm nib nq ni nqb avgm vdd vss monitor_spacing

* duty averagers
xduty_i i ai vss monitor_average
xduty_q q aq vss monitor_average
xduty_ib ib aib vss monitor_average
xduty_qb qb aqb vss monitor_average

* start state
* In a deck's operating point the limiters leave the phases at their trip point, and the three
* inverters behind each phase then stalled Newton, gmin and source stepping at ff and -40 C. Each
* buffer's first node starts low and is released at t = 0. A start at vdd for the buffers of i and q
* did not converge.
.ic v(xbuf_i.a)=0 v(xbuf_q.a)=0 v(xbuf_ib.a)=0 v(xbuf_qb.a)=0
.ends monitor_front
