* loop_toy: two transconductors in a ring with a known loop gain, for iroprim.sim.loopgain
* G1 senses loop_x and drives n1 (R1 C1), G2 drives loop_y (R2 C2), and R3 loads loop_x,
* so the loop gain is 1m R1 1m (R2 || R3) over poles at n1 and loop_y: 50 at DC
G1 0 n1 loop_x 0 -1m
R1 n1 0 10k
C1 n1 0 10p
G2 0 loop_y n1 0 1m
R2 loop_y 0 10k
C2 loop_y 0 1p
R3 loop_x 0 10k
Vloop loop_x loop_y dc 0 ac 0
Iloop 0 loop_x dc 0 ac 0
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
alter vloop acmag=1
alter iloop acmag=0
ac dec 20 1e3 1e10
wrdata loop_voltage.txt v(loop_x) i(vloop)
alter vloop acmag=0
alter iloop acmag=1
ac dec 20 1e3 1e10
wrdata loop_current.txt v(loop_x) i(vloop)
.endc
.end
