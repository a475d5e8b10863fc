* Inspilo application environment

.include macro.sp

* photodiode, 2 pF and 10 MOhm to a quiet 2.5 V cathode bias
vcath cath 0 dc 2.5
cpd cath IIN 2p
rpd cath IIN 10meg

* outputs into 10 kOhm rppd loads, read through 0 V sources
vlpo LPO lpo_load 0
xrlpo lpo_load 0 0 rppd w=1u l=38.3u m=1 b=0
vbpo BPO bpo_load 0
xrbpo bpo_load 0 0 rppd w=1u l=38.3u m=1 b=0
