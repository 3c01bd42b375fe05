* controls and code at typical, shared by every bench
* the series control vs is re-set by each bench's search; the others never move

* code word, 53217 is c1 .. c6 = 1, 4, 7, 7, 4, 1
.param code = 53217

* sub-pulse spacing target of the series re-set
.param tspace = 70p

* series and shunt controls
.param vs = 0.463
.param vr1 = 0.445 vr2 = 0.483 vr3 = 0.445
.param vf1 = 0.498 vf2 = 0.501 vf3 = 0.488


* trig as the benches drive it: width, 30 ps edges, one pulse every 2 ns
.param trigw = 210p
