* settled idle levels of rajo as xdut, written by tools/nodeset.py from the idle
* testbench at tt, ss, ff, so that newton starts near the operating point
.nodeset v(inn)={0.06296+0.40753*vdd-0.10559*vdd*vdd}
.nodeset v(inp)={0.06296+0.40753*vdd-0.10559*vdd*vdd}
.nodeset v(outn)={-0.40754+1.21914*vdd-0.31913*vdd*vdd}
.nodeset v(outp)={-0.40754+1.21914*vdd-0.31913*vdd*vdd}
.nodeset v(xdut.o1n)={1.37824-1.21806*vdd+0.38313*vdd*vdd}
.nodeset v(xdut.o1p)={1.37824-1.21806*vdd+0.38313*vdd*vdd}
.nodeset v(xdut.pdb)={-0.00247+1.00436*vdd-0.00192*vdd*vdd}
.nodeset v(xdut.tailwell)={-0.12044+1.09986*vdd-0.09332*vdd*vdd}
.nodeset v(xdut.vbn)={0.98830-0.86411*vdd+0.25283*vdd*vdd}
.nodeset v(xdut.vbnc)={1.30756-1.55645*vdd+0.77470*vdd*vdd}
.nodeset v(xdut.vbp)={-0.92331+1.49189*vdd-0.17250*vdd*vdd}
.nodeset v(xdut.vbpc)={0.02150+0.16595*vdd+0.01482*vdd*vdd}
.nodeset v(xdut.vbt)={-0.62179+0.91518*vdd+0.18613*vdd*vdd}
.nodeset v(xdut.vcm)={-0.07370+0.62975*vdd-0.05716*vdd*vdd}
.nodeset v(xdut.xbias.db1)={-0.05527+0.47230*vdd-0.04287*vdd*vdd}
.nodeset v(xdut.xbias.db2)={-0.03684+0.31486*vdd-0.02857*vdd*vdd}
.nodeset v(xdut.xbias.db3)={-0.01842+0.15743*vdd-0.01429*vdd*vdd}
.nodeset v(xdut.xbias.dt1)={-0.01908+0.90836*vdd-0.01489*vdd*vdd}
.nodeset v(xdut.xbias.dt2)={-0.03728+0.81547*vdd-0.02897*vdd*vdd}
.nodeset v(xdut.xbias.dt3)={-0.05548+0.72260*vdd-0.04306*vdd*vdd}
.nodeset v(xdut.xbias.dtop)={-0.00090+1.00127*vdd-0.00082*vdd*vdd}
.nodeset v(xdut.xbias.dv1)={0.00308+0.88083*vdd+0.00213*vdd*vdd}
.nodeset v(xdut.xbias.dv2)={0.00616+0.76166*vdd+0.00425*vdd*vdd}
.nodeset v(xdut.xbias.dv3)={0.00924+0.64251*vdd+0.00637*vdd*vdd}
.nodeset v(xdut.xbias.dv4)={0.01231+0.52336*vdd+0.00848*vdd*vdd}
.nodeset v(xdut.xbias.dv5)={0.01537+0.40422*vdd+0.01060*vdd*vdd}
.nodeset v(xdut.xbias.dv6)={0.01844+0.28508*vdd+0.01271*vdd*vdd}
.nodeset v(xdut.xbias.dvb)={0.02564-0.04056*vdd+0.01766*vdd*vdd}
.nodeset v(xdut.xbias.kick)={0.00310-0.00549*vdd+0.00242*vdd*vdd}
.nodeset v(xdut.xbias.latch)={-0.40847+1.72342*vdd-0.31976*vdd*vdd}
.nodeset v(xdut.xbias.nbs)={0.00016-0.00029*vdd+0.00013*vdd*vdd}
.nodeset v(xdut.xbias.ncas)={-0.97426+1.45779*vdd-0.11254*vdd*vdd}
.nodeset v(xdut.xbias.ngate)={0.64156-0.21999*vdd-0.11933*vdd*vdd}
.nodeset v(xdut.xbias.nres)={0.07189-0.15417*vdd+0.11627*vdd*vdd}
.nodeset v(xdut.xbias.pgate)={-0.74693+1.15668*vdd-0.00644*vdd*vdd}
.nodeset v(xdut.xbias.start)={0.00118-0.00215*vdd+0.00100*vdd*vdd}
.nodeset v(xdut.xbias.vbnr)={1.21762-1.36141*vdd+0.62778*vdd*vdd}
.nodeset v(xdut.xbias.xcp)={-1.01925+1.61305*vdd-0.21463*vdd*vdd}
.nodeset v(xdut.xbias.xct)={-0.73955+0.94875*vdd+0.18531*vdd*vdd}
.nodeset v(xdut.xbias.xnn)={-1.73348+2.99802*vdd-1.15149*vdd*vdd}
.nodeset v(xdut.xbias.xnp)={0.43629-0.81424*vdd+0.53376*vdd*vdd}
.nodeset v(xdut.xbias.xnt)={0.24318-0.54391*vdd+0.43659*vdd*vdd}
.nodeset v(xdut.xcmfb.bothb)={-0.52109+1.91859*vdd-0.40380*vdd*vdd}
.nodeset v(xdut.xcmfb.cg)={1.59891-2.10393*vdd+1.03386*vdd*vdd}
.nodeset v(xdut.xcmfb.gl)={-0.72497+0.83463*vdd+0.20668*vdd*vdd}
.nodeset v(xdut.xcmfb.gq)={0.58778-0.38500*vdd+0.08021*vdd*vdd}
.nodeset v(xdut.xcmfb.ixd)={0.78004-0.38719*vdd-0.02804*vdd*vdd}
.nodeset v(xdut.xcmfb.kc)={0.79174-0.63546*vdd+0.16246*vdd*vdd}
.nodeset v(xdut.xcmfb.kd)={-0.04804+0.96802*vdd-0.08462*vdd*vdd}
.nodeset v(xdut.xcmfb.lown)={0.02329-0.03954*vdd+0.01776*vdd*vdd}
.nodeset v(xdut.xcmfb.lowp)={0.02329-0.03954*vdd+0.01776*vdd*vdd}
.nodeset v(xdut.xcmfb.n1)={0.52324-1.16636*vdd+0.74479*vdd*vdd}
.nodeset v(xdut.xcmfb.nb)={1.05465-0.98808*vdd+0.31104*vdd*vdd}
.nodeset v(xdut.xcmfb.nbs)={-1.78918+3.07841*vdd-1.17671*vdd*vdd}
.nodeset v(xdut.xcmfb.pg)={1.23925-1.36656*vdd+0.55617*vdd*vdd}
.nodeset v(xdut.xcmfb.ref)={0.72432-0.47449*vdd+0.07032*vdd*vdd}
.nodeset v(xdut.xcmfb.refs1)={0.49519+0.23306*vdd-0.23376*vdd*vdd}
.nodeset v(xdut.xcmfb.refs2)={0.49519+0.23306*vdd-0.23376*vdd*vdd}
.nodeset v(xdut.xcmfb.repd)={0.79703-0.53916*vdd+0.08613*vdd*vdd}
.nodeset v(xdut.xcmfb.rw)={-0.26857+1.35595*vdd-0.20012*vdd*vdd}
.nodeset v(xdut.xcmfb.sensen)={0.47577+0.26715*vdd-0.24884*vdd*vdd}
.nodeset v(xdut.xcmfb.sensep)={0.47577+0.26715*vdd-0.24884*vdd*vdd}
.nodeset v(xdut.xcmfb.tailgn)={0.78369-0.24709*vdd+0.12763*vdd*vdd}
.nodeset v(xdut.xcmfb.tailgp)={0.78369-0.24709*vdd+0.12763*vdd*vdd}
.nodeset v(xdut.xcmfb.tailn)={0.56561+0.08423*vdd-0.13365*vdd*vdd}
.nodeset v(xdut.xcmfb.tailp)={0.56561+0.08423*vdd-0.13365*vdd*vdd}
.nodeset v(xdut.xcmfb.tailswn)={0.81898-0.31685*vdd+0.17819*vdd*vdd}
.nodeset v(xdut.xcmfb.tailswp)={0.81898-0.31685*vdd+0.17819*vdd*vdd}
.nodeset v(xdut.xcmfb.vc)={1.64135-0.92499*vdd+0.01334*vdd*vdd}
.nodeset v(xdut.xcmfb.x)={3.27001-5.14998*vdd+2.35143*vdd*vdd}
.nodeset v(xdut.xcmfb.xr)={1.80781-1.17158*vdd+0.25710*vdd*vdd}
.nodeset v(xdut.xcmfb.xs)={0.67045-0.42613*vdd+0.06472*vdd*vdd}
.nodeset v(xdut.xota1.cs)={0.54897+0.74939*vdd-0.47032*vdd*vdd}
.nodeset v(xdut.xota1.fn)={0.17943-0.52294*vdd+0.46391*vdd*vdd}
.nodeset v(xdut.xota1.fp)={0.17943-0.52294*vdd+0.46391*vdd*vdd}
.nodeset v(xdut.xota1.tn)={0.63362+0.20869*vdd-0.07773*vdd*vdd}
.nodeset v(xdut.xota1.tp)={0.63362+0.20869*vdd-0.07773*vdd*vdd}
.nodeset v(xdut.xota2.ln)={-0.00009+1.00016*vdd-0.00007*vdd*vdd}
.nodeset v(xdut.xota2.low)={-0.01667+1.02517*vdd-0.01012*vdd*vdd}
.nodeset v(xdut.xota2.lp)={-0.00009+1.00016*vdd-0.00007*vdd*vdd}
.nodeset v(xdut.xota2.xc1.1)={1.37824-1.21807*vdd+0.38313*vdd*vdd}
.nodeset v(xdut.xota2.xc2.1)={1.37824-1.21807*vdd+0.38313*vdd*vdd}
.nodeset v(xdut.xota2.zn)={1.37824-1.21807*vdd+0.38313*vdd*vdd}
.nodeset v(xdut.xota2.zp)={1.37824-1.21807*vdd+0.38313*vdd*vdd}
