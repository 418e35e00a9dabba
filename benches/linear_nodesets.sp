* node sets of the linear regulator near its zero-load solution (as on the
* output bench); x, rd and the feedback node dn2 move with the load, so theirs
* follow iload
.nodeset v(vout)=1.10 v(x)={0.89+2.25*(vdd-1.6)-111*iload} v(nd)={0.63-1.26*(vdd-1.6)}
.nodeset v(xamp.v2)={0.29+0.95*(vdd-1.6)} v(xamp.cz)={0.86-0.47*(vdd-1.6)}
.nodeset v(xamp.xr)={0.89+2.25*(vdd-1.6)-111*iload}
.nodeset v(rd)={0.95+105*iload} v(xamp.dn2)={0.70+110*iload}
.nodeset v(ad)={0.94+2.29*(vdd-1.6)} v(xboost.q1)={0.94+2.29*(vdd-1.6)}
.nodeset v(xboost.qi)={0.10+3.09*(vdd-1.6)} v(bd)={0.63-0.97*(vdd-1.6)}
.nodeset v(xboost.q3)={0.65-1.10*(vdd-1.6)} v(xboost.q4)={1.51-1.96*(vdd-1.6)}
.nodeset v(xboost.w1)={0.76+1.88*(vdd-1.6)} v(xboost.w2)={0.76+1.88*(vdd-1.6)}
.nodeset v(xboost.n2)={0.80-0.75*(vdd-1.6)} v(xboost.sa)={0.26+0.99*(vdd-1.6)}
* the fast source's bias, detector, window load and drive, and the
* capacitors' inner nodes, from the loop bench's node sets at zero load
.nodeset v(xboost.fa)={0.1940+0.7201*(vdd-1.6)+0.3621*(vdd-1.6)*(vdd-1.7)}
.nodeset v(xboost.fb)={0.9297-0.2097*(vdd-1.6)+0.6514*(vdd-1.6)*(vdd-1.7)}
.nodeset v(xboost.fg)={1.2340+3.1222*(vdd-1.6)-9.7163*(vdd-1.6)*(vdd-1.7)}
.nodeset v(xboost.sb)={0.1746+0.6975*(vdd-1.6)+0.4953*(vdd-1.6)*(vdd-1.7)}
.nodeset v(xboost.ta)={0.8776+2.2047*(vdd-1.6)-0.1210*(vdd-1.6)*(vdd-1.7)}
.nodeset v(xboost.tr)={0.7872+1.9782*(vdd-1.6)-0.2773*(vdd-1.6)*(vdd-1.7)}
.nodeset v(xboost.ua)={0.1037+0.2134*(vdd-1.6)-0.2713*(vdd-1.6)*(vdd-1.7)}
.nodeset v(xboost.wt)={0.2659+0.5697*(vdd-1.6)-0.1418*(vdd-1.6)*(vdd-1.7)}
.nodeset v(xboost.xcfa.1)={1.0997-0.0007*(vdd-1.6)+0.0006*(vdd-1.6)*(vdd-1.7)}
.nodeset v(xboost.xcfb.1)={0.9297-0.2097*(vdd-1.6)+0.6514*(vdd-1.6)*(vdd-1.7)}
.nodeset v(iamp)={0.55+1.26*(vdd-1.6)} v(izcd)={0.55+1.26*(vdd-1.6)}
.nodeset v(icmp)={0.54+1.24*(vdd-1.6)} v(idrv)={0.54+1.24*(vdd-1.6)}
.nodeset v(xbias.ng)={0.86-0.47*(vdd-1.6)} v(xbias.pg)={0.54+1.28*(vdd-1.6)}
.nodeset v(xbias.rs)={0.08+0.20*(vdd-1.6)} v(xbias.st)=0.01
