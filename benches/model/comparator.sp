Comparator offset and decision time under a slow input ramp

* supply
vdd vdda 0 {vdd}

* sum nodes: a ramp of +-10 mV around 0.9 V over 256 decisions, through the passive sum's impedance
.param period = {4 / 983.04k}
vramp ramp 0 pwl(0 -10m {256 * period} 10m)
vcm cm 0 0.9
ep sump_src cm ramp 0 0.5
en sumn_src cm ramp 0 -0.5
rsump sump_src sump 10k
rsumn sumn_src sumn 10k
csump sump 0 1p
csumn sumn 0 1p

* latch for one tick of every four, with 5 ns edges through 50 Ohm
vlatch latch_s 0 pulse(0 {vdd} {period - 1.0172526u} 5n 5n {1.0172526u - 5n} {period})
rlatch latch_s latch 50
vlatchb latchb_s 0 pulse({vdd} 0 {period - 1.0172526u} 5n 5n {1.0172526u - 5n} {period})
rlatchb latchb_s latchb 50

* circuit, loaded by a flip-flop input
xdut vdda 0 sump sumn latch latchb q qb comparator
cq q 0 5f
cqb qb 0 5f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(ramp) v(latch) v(q) v(xdut.decisionp) v(xdut.decisionn) @m.xdut.xinputp.msky130_fd_pr__nfet_01v8_lvt[gm]
tran 5n 1.042m 0 5n
wrdata comparator.dat v(ramp) v(latch) v(q) v(xdut.decisionp) v(xdut.decisionn) @m.xdut.xinputp.msky130_fd_pr__nfet_01v8_lvt[gm]
.endc
.end
