.subckt jeslar_rnet VREF VOUT SENSE VREFA VREFC VFB GND
* one 10 kohm rppd unit throughout: w 1 um, 38.4 um long, heads included
* r_m: ten units in parallel
xrm0 SENSE GND GND rppd w=1e-6 l=38.4e-6 b=0
xrm1 SENSE GND GND rppd w=1e-6 l=38.4e-6 b=0
xrm2 SENSE GND GND rppd w=1e-6 l=38.4e-6 b=0
xrm3 SENSE GND GND rppd w=1e-6 l=38.4e-6 b=0
xrm4 SENSE GND GND rppd w=1e-6 l=38.4e-6 b=0
xrm5 SENSE GND GND rppd w=1e-6 l=38.4e-6 b=0
xrm6 SENSE GND GND rppd w=1e-6 l=38.4e-6 b=0
xrm7 SENSE GND GND rppd w=1e-6 l=38.4e-6 b=0
xrm8 SENSE GND GND rppd w=1e-6 l=38.4e-6 b=0
xrm9 SENSE GND GND rppd w=1e-6 l=38.4e-6 b=0

* reference string 7 + 3 + 1
xrr0 VREF r1 GND rppd w=1e-6 l=38.4e-6 b=0
xrr1 r1 r2 GND rppd w=1e-6 l=38.4e-6 b=0
xrr2 r2 r3 GND rppd w=1e-6 l=38.4e-6 b=0
xrr3 r3 r4 GND rppd w=1e-6 l=38.4e-6 b=0
xrr4 r4 r5 GND rppd w=1e-6 l=38.4e-6 b=0
xrr5 r5 r6 GND rppd w=1e-6 l=38.4e-6 b=0
xrr6 r6 VREFA GND rppd w=1e-6 l=38.4e-6 b=0
xrr7 VREFA r8 GND rppd w=1e-6 l=38.4e-6 b=0
xrr8 r8 r9 GND rppd w=1e-6 l=38.4e-6 b=0
xrr9 r9 VREFC GND rppd w=1e-6 l=38.4e-6 b=0
xrr10 VREFC GND GND rppd w=1e-6 l=38.4e-6 b=0

* feedback string 7 + 4
xrf0 VOUT f1 GND rppd w=1e-6 l=38.4e-6 b=0
xrf1 f1 f2 GND rppd w=1e-6 l=38.4e-6 b=0
xrf2 f2 f3 GND rppd w=1e-6 l=38.4e-6 b=0
xrf3 f3 f4 GND rppd w=1e-6 l=38.4e-6 b=0
xrf4 f4 f5 GND rppd w=1e-6 l=38.4e-6 b=0
xrf5 f5 f6 GND rppd w=1e-6 l=38.4e-6 b=0
xrf6 f6 VFB GND rppd w=1e-6 l=38.4e-6 b=0
xrf7 VFB f8 GND rppd w=1e-6 l=38.4e-6 b=0
xrf8 f8 f9 GND rppd w=1e-6 l=38.4e-6 b=0
xrf9 f9 f10 GND rppd w=1e-6 l=38.4e-6 b=0
xrf10 f10 GND GND rppd w=1e-6 l=38.4e-6 b=0

* 1 pF across the upper leg cancels the input pair's gate capacitance on vfb,
* and its lead shortens the outer loop's recovery after a load step
xff VOUT VFB cap_cmim w=25.8e-6 l=25.8e-6
.ends
