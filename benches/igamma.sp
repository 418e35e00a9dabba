jeslar i_gamma from the comparator trips on a slow load triangle
.param vdd=1.7 range=0
.include circuits/jeslar_bias.sp
.include circuits/jeslar_rnet.sp
.include circuits/jeslar_amp.sp
.include circuits/jeslar_boost.sp
.include circuits/jeslar_cmp_core.sp
.include circuits/jeslar_cmp_out.sp

vsupply vs 0 {vdd}
rsupply vs vin 0.2
vref vref0 0 1.1
rref vref0 vref 50
vrange range0 0 {range*vdd}
rrange range0 range 1k

* the linear regulator and the comparator, with no buck
xbias vin 0 iamp icmp idrv izcd jeslar_bias
xnet vref vout sense vrefa vrefc vfb 0 jeslar_rnet
xamp vin 0 vrefa vfb iamp vout sense x x nd nd nb vt rd jeslar_amp
xboost vin 0 iamp nb vt vref vout rd ad ad bd bd jeslar_boost
xcore vin 0 sense vrefc range icmp outp outn jeslar_cmp_core
xcout vin 0 outp outn idrv cmp jeslar_cmp_out
xcap vout 0 cap_cmim w=258.2e-6 l=258.2e-6
* the driver's first gates and the zcd bias diode
ccmp cmp 0 30f
xpz izcd izcd vin vin sg13_hv_pmos w=10u l=2u ng=2

* 0 to 6 mA and back, 1.2 mA/us
vload vout vl 0
iload vl 0 pwl(0 0 2u 0 7u 6m 12u 0)

* node sets at the bench's own operating points in each range, written by
* tools/igamma_nodesets.py (make igamma-nodesets). They start the
* comparator low, as at zero load. A sample whose fast source's trigger
* rests at its threshold at zero load can still reach its operating point
* only through ngspice's transient fallback, as three samples at slow_cold
* did with the draws of an earlier netlist
.include benches/igamma_nodesets.sp

.control
set num_threads=1
* a step limit above 1 ns or the default sparse solver can stall at a
* comparator edge (timestep too small)
option method=gear reltol=1e-4 klu

* every node voltage at the operating point, for tools/igamma_nodesets.py.
* The transient finds its own operating point from the same node sets
op
print all > op_nodes.txt

save v(cmp) v(vs) i(vload) @n.xamp.xmn.nsg13_hv_nmos[ids]
tran 1n 13u 0 1n
rusage time
meas tran mn_ids find @n.xamp.xmn.nsg13_hv_nmos[ids] at=1.9u
let mn_standing_ua = 1e6*mn_ids
print mn_standing_ua
let iload = i(vload)
let cmp = v(cmp)
let vin = v(vs)
set wr_singlescale
set wr_vecnames
wrdata igamma.dat iload cmp vin
.endc
.end
