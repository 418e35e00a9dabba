jeslar steady state at 15 mA
.param vdd=1.7 range=0 iload=15m
* the 1 mA band settles sooner, so its run stops at 14 us; its last five
* cycles give the figures of a 22 us run to four digits
.param tstop={22u-8u*range}
.csparam tstop={tstop}
.include circuits/jeslar_bias.sp
.include circuits/jeslar_rnet.sp
.include circuits/jeslar_amp.sp
.include circuits/jeslar_boost.sp
.include circuits/jeslar_cmp_core.sp
.include circuits/jeslar_cmp_out.sp
.include circuits/jeslar_driver.sp
.include circuits/jeslar_zcd.sp
.include circuits/jeslar_power.sp
.include circuits/jeslar.sp
.include benches/board.sp

* supplies rise in 1 us; the run starts from zero without an operating
* point, which a switching circuit does not have
vsupply vs 0 pwl(0 0 1u {vdd})
vpsupply psupply 0 pwl(0 0 1u {vdd})
rpsupply psupply pvs 0.2
* the load comes on once the linear regulator has settled
iload vout 0 pwl(0 0 4u 0 5u {iload})

.control
set num_threads=1
* the whole circuit stalls (timestep too small) at some comparator edges
* with the default sparse solver or a step limit above 1 ns
option method=gear reltol=1e-4 klu
save v(vout) v(lx) i(lout) v(vin) i(vsupply) v(pvs) i(vpsupply) v(xdut.sense)
+ v(xdut.vrefa) v(xdut.vfb)
tran 1n $&tstop 0 1n uic
rusage time
let vout = v(vout)
let lx = v(lx)
let il = i(lout)
let vin = v(vin)
let ivin = -i(vsupply)
let pvin = v(pvs)
let ipvin = -i(vpsupply)
* linear current from the replica, 20 times vsense over r_m
let ilin = 20*v(xdut.sense)/993.6
* the amplifier's pins, by which the level bench knows its mismatch sample
let vrefa = v(xdut.vrefa)
let vfb = v(xdut.vfb)
set wr_singlescale
set wr_vecnames
wrdata steady.dat vout lx il vin ivin pvin ipvin ilin vrefa vfb
.endc
.end
