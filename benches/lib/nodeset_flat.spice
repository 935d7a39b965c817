* settled idle levels of rajo as bare leaves, written by tools/nodeset.py from the idle
* testbench at tt, ss, ff, so that newton starts near the operating point
.nodeset v(inn)={0.09568+0.36170*vdd-0.08967*vdd*vdd}
.nodeset v(inp)={0.09568+0.36170*vdd-0.08967*vdd*vdd}
.nodeset v(outn)={-0.31035+1.08294*vdd-0.27179*vdd*vdd}
.nodeset v(outp)={-0.31035+1.08294*vdd-0.27179*vdd*vdd}
.nodeset v(o1n)={1.37180-1.20903*vdd+0.37998*vdd*vdd}
.nodeset v(o1p)={1.37180-1.20903*vdd+0.37998*vdd*vdd}
.nodeset v(pdb)={-0.00247+1.00436*vdd-0.00192*vdd*vdd}
.nodeset v(twload)={-0.12524+1.10718*vdd-0.09611*vdd*vdd}
.nodeset v(twdrive)={-0.12524+1.10718*vdd-0.09611*vdd*vdd}
.nodeset v(vbn)={0.98830-0.86411*vdd+0.25283*vdd*vdd}
.nodeset v(vbnc)={1.30756-1.55645*vdd+0.77470*vdd*vdd}
.nodeset v(vbp)={-0.92336+1.49198*vdd-0.17254*vdd*vdd}
.nodeset v(vbpc)={0.02150+0.16595*vdd+0.01482*vdd*vdd}
.nodeset v(vbt)={-0.62179+0.91518*vdd+0.18613*vdd*vdd}
.nodeset v(vcm)={-0.07370+0.62975*vdd-0.05716*vdd*vdd}
.nodeset v(xbias.db1)={-0.05527+0.47230*vdd-0.04287*vdd*vdd}
.nodeset v(xbias.db2)={-0.03684+0.31486*vdd-0.02857*vdd*vdd}
.nodeset v(xbias.db3)={-0.01842+0.15743*vdd-0.01429*vdd*vdd}
.nodeset v(xbias.dt1)={-0.01908+0.90836*vdd-0.01489*vdd*vdd}
.nodeset v(xbias.dt2)={-0.03728+0.81547*vdd-0.02897*vdd*vdd}
.nodeset v(xbias.dt3)={-0.05548+0.72260*vdd-0.04306*vdd*vdd}
.nodeset v(xbias.dtop)={-0.00090+1.00127*vdd-0.00082*vdd*vdd}
.nodeset v(xbias.dv1)={0.00308+0.88083*vdd+0.00213*vdd*vdd}
.nodeset v(xbias.dv2)={0.00616+0.76166*vdd+0.00425*vdd*vdd}
.nodeset v(xbias.dv3)={0.00924+0.64251*vdd+0.00637*vdd*vdd}
.nodeset v(xbias.dv4)={0.01231+0.52336*vdd+0.00848*vdd*vdd}
.nodeset v(xbias.dv5)={0.01537+0.40422*vdd+0.01060*vdd*vdd}
.nodeset v(xbias.dv6)={0.01844+0.28508*vdd+0.01271*vdd*vdd}
.nodeset v(xbias.dvb)={0.02564-0.04056*vdd+0.01766*vdd*vdd}
.nodeset v(xbias.kick)={0.00310-0.00549*vdd+0.00242*vdd*vdd}
.nodeset v(xbias.latch)={-0.40847+1.72342*vdd-0.31976*vdd*vdd}
.nodeset v(xbias.nbs)={0.00016-0.00029*vdd+0.00013*vdd*vdd}
.nodeset v(xbias.ncas)={-0.97426+1.45779*vdd-0.11254*vdd*vdd}
.nodeset v(xbias.ngate)={0.64156-0.21999*vdd-0.11933*vdd*vdd}
.nodeset v(xbias.nres)={0.07189-0.15417*vdd+0.11627*vdd*vdd}
.nodeset v(xbias.pgate)={-0.74693+1.15668*vdd-0.00644*vdd*vdd}
.nodeset v(xbias.start)={0.00118-0.00215*vdd+0.00100*vdd*vdd}
.nodeset v(xbias.vbnr)={1.21762-1.36141*vdd+0.62778*vdd*vdd}
.nodeset v(xbias.xcp)={-1.01930+1.61314*vdd-0.21466*vdd*vdd}
.nodeset v(xbias.xct)={-0.73955+0.94875*vdd+0.18531*vdd*vdd}
.nodeset v(xbias.xnn)={-1.73348+2.99802*vdd-1.15149*vdd*vdd}
.nodeset v(xbias.xnp)={0.43629-0.81424*vdd+0.53376*vdd*vdd}
.nodeset v(xbias.xnt)={0.24318-0.54391*vdd+0.43659*vdd*vdd}
.nodeset v(xcmfb.bothb)={-0.52111+1.91861*vdd-0.40380*vdd*vdd}
.nodeset v(xcmfb.cg)={1.59894-2.10398*vdd+1.03389*vdd*vdd}
.nodeset v(xcmfb.gl)={-0.69734+0.79927*vdd+0.21758*vdd*vdd}
.nodeset v(xcmfb.gq)={0.60402-0.40627*vdd+0.08699*vdd*vdd}
.nodeset v(xcmfb.ixd)={0.76048-0.36212*vdd-0.03579*vdd*vdd}
.nodeset v(xcmfb.kc)={0.78397-0.62502*vdd+0.15902*vdd*vdd}
.nodeset v(xcmfb.kd)={-0.09940+1.03467*vdd-0.10559*vdd*vdd}
.nodeset v(xcmfb.lown)={0.02207-0.03770*vdd+0.01706*vdd*vdd}
.nodeset v(xcmfb.lowp)={0.02207-0.03770*vdd+0.01706*vdd*vdd}
.nodeset v(xcmfb.n1)={0.37938-0.94977*vdd+0.66424*vdd*vdd}
.nodeset v(xcmfb.nb)={1.05467-0.98811*vdd+0.31105*vdd*vdd}
.nodeset v(xcmfb.nbs)={-1.78917+3.07839*vdd-1.17670*vdd*vdd}
.nodeset v(xcmfb.pg)={1.23928-1.36660*vdd+0.55619*vdd*vdd}
.nodeset v(xcmfb.ref)={0.72970-0.48207*vdd+0.07297*vdd*vdd}
.nodeset v(xcmfb.refs1)={0.49966+0.22670*vdd-0.23151*vdd*vdd}
.nodeset v(xcmfb.refs2)={0.49966+0.22670*vdd-0.23151*vdd*vdd}
.nodeset v(xcmfb.repd)={0.79703-0.53915*vdd+0.08613*vdd*vdd}
.nodeset v(xcmfb.rw)={-0.22158+1.28365*vdd-0.17251*vdd*vdd}
.nodeset v(xcmfb.sensen)={0.48620+0.25257*vdd-0.24379*vdd*vdd}
.nodeset v(xcmfb.sensep)={0.48620+0.25257*vdd-0.24379*vdd*vdd}
.nodeset v(xcmfb.tailgn)={0.78308-0.24602*vdd+0.12716*vdd*vdd}
.nodeset v(xcmfb.tailgp)={0.78308-0.24602*vdd+0.12716*vdd*vdd}
.nodeset v(xcmfb.tailn)={0.57306+0.07376*vdd-0.13000*vdd*vdd}
.nodeset v(xcmfb.tailp)={0.57306+0.07376*vdd-0.13000*vdd*vdd}
.nodeset v(xcmfb.tailswn)={0.81844-0.31590*vdd+0.17778*vdd*vdd}
.nodeset v(xcmfb.tailswp)={0.81844-0.31590*vdd+0.17778*vdd*vdd}
.nodeset v(xcmfb.vc)={1.64135-0.92498*vdd+0.01333*vdd*vdd}
.nodeset v(xcmfb.x)={-1.04620+1.41204*vdd-0.11850*vdd*vdd}
.nodeset v(xcmfb.xr)={1.91050-1.35790*vdd+0.34106*vdd*vdd}
.nodeset v(xota1.cs)={0.58163+0.70363*vdd-0.45442*vdd*vdd}
.nodeset v(xota1.fn)={0.17931-0.52280*vdd+0.46387*vdd*vdd}
.nodeset v(xota1.fp)={0.17931-0.52280*vdd+0.46387*vdd*vdd}
.nodeset v(xota1.tn)={0.63356+0.20877*vdd-0.07775*vdd*vdd}
.nodeset v(xota1.tp)={0.63356+0.20877*vdd-0.07775*vdd*vdd}
.nodeset v(xota2.ln)={-0.00009+1.00016*vdd-0.00007*vdd*vdd}
.nodeset v(xota2.low)={-0.01939+1.02940*vdd-0.01177*vdd*vdd}
.nodeset v(xota2.lp)={-0.00009+1.00016*vdd-0.00007*vdd*vdd}
.nodeset v(xota2.xc1.1)={1.37180-1.20903*vdd+0.37998*vdd*vdd}
.nodeset v(xota2.xc2.1)={1.37180-1.20903*vdd+0.37998*vdd*vdd}
.nodeset v(xota2.zn)={1.37180-1.20903*vdd+0.37998*vdd*vdd}
.nodeset v(xota2.zp)={1.37180-1.20903*vdd+0.37998*vdd*vdd}
