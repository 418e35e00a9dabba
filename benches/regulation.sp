jeslar regulation over a slow load ramp
.param vdd=1.7 range=0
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
* 0 to 15 mA in 20 us after 8 us at zero load; at slow_cold the output
* takes about 4 us after the supplies to settle within 33 mV
iload vout 0 pwl(0 0 8u 0 28u 15m)

.control
set num_threads=1
* the whole circuit stalls (timestep too small) at some comparator edges
* with the default sparse solver or a step limit above 1 ns
option method=gear reltol=1e-4 klu
save v(vout) @iload[current]
tran 1n 32u 0 1n uic
rusage time
meas tran vout_min_v min v(vout) from=7.5u to=32u
meas tran vout_max_v max v(vout) from=7.5u to=32u

* waveforms for the datasheet plot
let vout = v(vout)
let iload = @iload[current]
set wr_singlescale
set wr_vecnames
wrdata regulation.dat vout iload
.endc
.end
