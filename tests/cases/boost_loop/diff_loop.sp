* diff_loop: differential gain of -1000 through RC dividers on both sides, broken at x and y of each side with antiphase injections
E1 e1 0 y1 y2 -500
E2 e2 0 y1 y2 500
Ro1 e1 x1 1k
Rp1 x1 0 10k
Cp1 x1 0 1n
Ro2 e2 x2 1k
Rp2 x2 0 10k
Cp2 x2 0 1n
V1 x1 y1 dc 0 ac 1
V2 x2 y2 dc 0 ac -1
I1 0 y1 dc 0 ac 0
I2 0 y2 dc 0 ac 0
Rin1 y1 0 100k
Cin1 y1 0 10n
Rin2 y2 0 100k
Cin2 y2 0 10n

.control
set wr_singlescale
set wr_vecnames

* VOLTAGE INJECTION
ac dec 20 10 100meg
let vx = v(x1) - v(x2)
let vy = v(y1) - v(y2)
wrdata loop_a_v.txt vx vy

* CURRENT INJECTION
alter v1 acmag = 0
alter v2 acmag = 0
alter i1 acmag = 1
alter i2 acmag = -1
ac dec 20 10 100meg
let id = (v1#branch - v2#branch) / 2
wrdata loop_a_i.txt id
.endc
.end
