.subckt jeslar_cmp_core VIN GND INP INN RANGE IB OUTP OUTN
* bias mirror, 2 uA per square at gm/id 5 so that the ratios hold at slow_cold
* diode on the 10 uA from the bias block
xpb IB IB VIN VIN sg13_hv_pmos w=20u l=4u ng=4
* 16 uA tail, 0.4 V of drain headroom left at slow_cold
xpt tail IB VIN VIN sg13_hv_pmos w=32u l=4u ng=8
* 4 uA into the cascode bias
xpn vcas IB VIN VIN sg13_hv_pmos w=8u l=4u ng=2
* 8.2 uA taken off the latch tail in the 1 mA band
xpi inject IB VIN VIN sg13_hv_pmos w=16.4u l=4u ng=8

* input pair
* each 8 uA at gm/id 20, 160 um2 for a 0.5 mV offset sigma, drawn abba
xm1 fold1 INP tail VIN sg13_hv_pmos w=160u l=1u ng=8
xm2 fold2 INN tail VIN sg13_hv_pmos w=160u l=1u ng=8

* fold
* the fold nodes sit near 0.35 V, so the pair stays saturated with its gates at 0 V
* 0.48 V across 120 kohm, less the cascode's body effect, sets the fold level
xrc vcas nbias GND rppd w=1e-6 l=460.8e-6 b=0
* 4 uA at gm/id 7.5, the sinks' reference
xnb nbias nbias GND GND sg13_hv_nmos w=12u l=8u ng=2
* each 16 uA at gm/id 7.5, long and 384 um2 because their mismatch adds to the offset
xs1 fold1 nbias GND GND sg13_hv_nmos w=48u l=8u ng=8
xs2 fold2 nbias GND GND sg13_hv_nmos w=48u l=8u ng=8
* each 8 uA at gm/id 8, the same density as xnb
xmc1 OUTN vcas fold1 GND sg13_hv_nmos w=6u l=2u ng=1
xmc2 OUTP vcas fold2 GND sg13_hv_nmos w=6u l=2u ng=1

* hysteresis load
* each 30 kohm, 0.7 V of drop at the largest branch current
xr1 VIN OUTN GND rppd w=1e-6 l=115.5e-6 b=0
xr2 VIN OUTP GND rppd w=1e-6 l=115.5e-6 b=0
* each 8 uA at gm/id 19, loop gain 4.4 (2.4 in the 1 mA band), 14 um2 for matching
xx1 OUTN OUTP latch GND sg13_hv_nmos w=20u l=0.7u ng=2
xx2 OUTP OUTN latch GND sg13_hv_nmos w=20u l=0.7u ng=2
* 15.5 uA at gm/id 7.5, its ratio to the 16 uA tail sets the 68 mV hysteresis
xxt latch nbias GND GND sg13_hv_nmos w=46.4u l=8u ng=8

* range
* minimum length, it only passes the 8.2 uA
xsw inject RANGE latch GND sg13_hv_nmos w=2u l=0.45u ng=1

.ends
