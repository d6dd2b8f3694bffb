Ripple-reduction loop comparator: offset referred to the window-end difference, by a search in one transient

* Frames of 32 ticks: smp high from tick 9 to edge 31, az from tick 9 to edge 15, lat for tick 0 of the next frame.
* Each frame gives a first value at the fall of az and a second value, the first plus a step, at the fall of smp.
* Two sign checks (+5 mV, then -5 mV) come first. Then the phases stay low for 2150 frames, 70 ms, the longest stretch
* between decisions, and then come 14 frames of a binary search: two ticks after each lat rose, the step moves by
* d0, d0/2, d0/4 ... down when out is 1 and up when it is 0. It covers +-16 mV and ends within 1 uV of the step
* at which the decision flips, which is printed as offset_mv.
.param tick = 1.0172526u
.param frame = {32 * tick}
.param ngap = 2150
.param nsar = 14
.param d0 = 8m
.param tsar = {(2 + ngap) * frame}
.param tstop = {tsar + (nsar - 1) * frame + 36 * tick}
* input difference at the first value, and the jump that follows the fall of smp to test the hold
.param base = 0
.param jump = 0.2

* supplies: the comparator's own, and the bias diode's
vdd vdda 0 {vdd}
vddb vddb 0 {vdd}

* bias: the CCIA's diode-connected PMOS with its reference current
xbias vbp vbp vddb vddb sky130_fd_pr__pfet_01v8_lvt w=16 l=4 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
ibias vbp 0 4u

* controller phases into the drivers, each the sum of the sign-check frames and the search frames
vaz1 az_s az_m pulse(0 {vdd} {9 * tick} 5n 5n {6 * tick - 5n} {frame} 2)
vaz2 az_m 0 pulse(0 {vdd} {tsar + 9 * tick} 5n 5n {6 * tick - 5n} {frame} {nsar})
raz az_s c_raz 50
vsmp1 smp_s smp_m pulse(0 {vdd} {9 * tick} 5n 5n {22 * tick - 5n} {frame} 2)
vsmp2 smp_m 0 pulse(0 {vdd} {tsar + 9 * tick} 5n 5n {22 * tick - 5n} {frame} {nsar})
rsmp smp_s c_rsmp 50
vlat1 lat_s lat_m pulse(0 {vdd} {32 * tick} 5n 5n {tick - 5n} {frame} 2)
vlat2 lat_m 0 pulse(0 {vdd} {tsar + 32 * tick} 5n 5n {tick - 5n} {frame} {nsar})
rlat lat_s c_rlat 50

* phase drivers of the ripple comparator, as in the whole circuit
* They have their own source, so that supply_ua stays the comparator's alone. The deck includes the drivers'
* schematic itself, because it instances only their ripple comparator part, which signoff does not look for.
.include ../cells/drivers.spice
vdrivers vdda_drivers 0 {vdd}
xdrivers vdda_drivers 0 c_raz c_rsmp c_rlat az azb smp smpb lat latb drivers_rrl

* input timing: the step settles between ticks 18 and 19 and leaves at tick 31.3, when the jump arrives until tick 33.3
vwin1 win win_m pulse(0 1 {18 * tick} {tick} {0.2 * tick} {12.3 * tick} {frame} 2)
vwin2 win_m 0 pulse(0 1 {tsar + 18 * tick} {tick} {0.2 * tick} {12.3 * tick} {frame} {nsar})
vjmp1 jmp jmp_m pulse(0 1 {31.3 * tick} {0.2 * tick} {0.2 * tick} {1.8 * tick} {frame} 2)
vjmp2 jmp_m 0 pulse(0 1 {tsar + 31.3 * tick} {0.2 * tick} {0.2 * tick} {1.8 * tick} {frame} {nsar})

* step: +5 mV in the first frame, -5 mV in the second, then the search
vcheck check 0 pwl(0 5m {frame + 4 * tick} 5m {frame + 4 * tick + 10n} -5m)
bstep step 0 v = time < {tsar} ? v(check) : v(search)

* the search: each update, two ticks after lat rose, moves the step down when out is 1 and up when it is 0
vupd upd 0 pulse(0 1 {tsar + 34 * tick} 10n 10n 0.5u {frame} {nsar})
csearch search 0 1p
rsearch search 0 1e13
bsearch 0 search i = v(upd) * 1p / 0.51u * {d0} * pow(0.5, max(0, floor((time - {tsar + 33 * tick}) / {frame})))
+ * (v(out) > {vdd / 2} ? -1 : 1)

* CCIA-like source: 1 kOhm into 6 pF of sampling capacitors and 50 fF of wire on each side
bsrcp srcp 0 v = 0.9 + 0.5 * ({base} + v(step) * v(win) + {jump} * v(jmp)) + {jump / 4} * v(jmp)
bsrcn srcn 0 v = 0.9 - 0.5 * ({base} + v(step) * v(win) + {jump} * v(jmp)) + {jump / 4} * v(jmp)
rsrcp srcp inp 1k
rsrcn srcn inn 1k
cloadp inp 0 6.05p
cloadn inn 0 6.05p

xdut vdda 0 inp inn vbp az azb smp smpb lat latb out rrl_comparator

* The steps are fractions of a mV on 0.9 V nodes, below the default relative tolerance of 1e-3.
.options reltol=1e-5

* times for the control block
.csparam t_stop = {tstop}
.csparam t_search = {tsar}
.csparam t_plus = {34 * tick}
.csparam t_minus = {frame + 34 * tick}
.csparam half = {vdd / 2}
.csparam tenth = {vdd / 10}

.control
set num_threads=1
save v(out) v(search) i(vdd) v(smp) v(smpb)
* Steps of up to 10 us keep the idle stretch short to run; every edge of the sources is a breakpoint.
tran 1u $&t_stop 0 10u
* sign checks, read two ticks after each lat rose
meas tran check_plus find v(out) at=$&t_plus
meas tran check_minus find v(out) at=$&t_minus
let sign_check = (check_plus lt half) + (check_minus gt half)
print sign_check
* the search's last step
meas tran offset_v find v(search) at=$&t_stop
let offset_mv = offset_v * 1000
print offset_mv
* hold order
* smp_lead_ns is how far the last fall of smp leads the rise of smpb at half the supply, and smp_clear_ns the
* time from smp reaching a tenth of the supply to smpb leaving it.
meas tran smp_lead trig v(smp) val=$&half fall=last targ v(smpb) val=$&half rise=last
let smp_lead_ns = smp_lead * 1e9
print smp_lead_ns
meas tran smp_clear trig v(smp) val=$&tenth fall=last targ v(smpb) val=$&tenth rise=last
let smp_clear_ns = smp_clear * 1e9
print smp_clear_ns
* the comparator's mean current over the search, a decision in every frame
meas tran supply_a avg i(vdd) from=$&t_search to=$&t_stop
let supply_ua = -supply_a * 1e6
print supply_ua
.endc
.end
