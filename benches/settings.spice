* controls and code at typical, shared by every bench
* the series control vs is re-set by each bench's search; the others never move

* code word, 53217 is c1 .. c6 = 1, 4, 7, 7, 4, 1
.param code = 53217

* sub-pulse spacing target of the series re-set
.param tspace = 70p

* series and shunt controls
.param vs = 0.4716
.param vr1 = 0.671 vr2 = 0.719 vr3 = 0.677
.param vf1 = 0.687 vf2 = 0.696 vf3 = 0.676


* trig as the benches drive it: width, 30 ps edges, one pulse every 2 ns
.param trigw = 210p
