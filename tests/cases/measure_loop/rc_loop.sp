* rc_loop: inverting gain of 1000 through an RC divider, broken at x and y for double injection
E1 e 0 y 0 -1000
Ro e x 1k
Rp x 0 10k
Cp x 0 1n
Vj x y dc 0 ac 1
Ij 0 y dc 0 ac 0
Rin y 0 100k
Cin y 0 10n

.control
set wr_singlescale
set wr_vecnames

* VOLTAGE INJECTION
ac dec 20 10 100meg
let vx = v(x)
let vy = v(y)
wrdata loop_a_v.txt vx vy

* CURRENT INJECTION
* The vector is not named i, which ngspice keeps as the imaginary unit.
alter vj acmag = 0
alter ij acmag = 1
ac dec 20 10 100meg
let ij = vj#branch
wrdata loop_a_i.txt ij
.endc
.end
