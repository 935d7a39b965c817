* gain of -2 around rajo, with the 1 pF loads
.subckt gain2 srcp srcn inp inn outp outn vss mm=1
rsp srcp ap 1k
rsn srcn an 1k
xrinp ap inn vss rppd w=1u l=193.19u b=0 m=1 mm_ok={mm}
xrinn an inp vss rppd w=1u l=193.19u b=0 m=1 mm_ok={mm}
xrfp outp inn vss rppd w=1u l=386.65u b=0 m=1 mm_ok={mm}
xrfn outn inp vss rppd w=1u l=386.65u b=0 m=1 mm_ok={mm}
xclp outp vss cap_cmim w=25.8u l=25.8u m=1
xcln outn vss cap_cmim w=25.8u l=25.8u m=1
.ends

