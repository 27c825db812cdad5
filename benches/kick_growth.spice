* ---------------------------------------------------------------------------
* kick_growth.spice -- ring growth after a small cascode kick
* ---------------------------------------------------------------------------
* The deck must hold the source Ikick into xdut.cas, a pulse of kick_current
* at 2 ns lasting 10 ps. The run leaves the peak-to-peak of x - y over 4 to
* 6 ns and over 22 to 24 ns in the variables kick_early and kick_late, and
* their ratio in kick_growth, below 1 for a ring that decays. The 1 ps
* largest step resolves every mode up to 70 GHz. A deck can include it again
* after changing the codes.

.control
alterparam kick_current = 20u
reset
tran 1p 24n 0 1p
let trap = v(xdut.x) - v(xdut.y)
meas tran kick_early pp trap from=4n to=6n
meas tran kick_late pp trap from=22n to=24n
let growth = kick_late / kick_early
set kick_early = "$&kick_early"
set kick_late = "$&kick_late"
set kick_growth = "$&growth"
alterparam kick_current = 0
.endc
