* Inspilo trim environment: the tester's source and LPO input

.include macro.sp

* tester source, 2.0 pF like the photodiode, so node B sees the same capacitance
ctester IIN 0 2p

* tester LPO input of 1 kOhm with 2 pF, whose known lag the trim removes; the tester's own
* resistor, so it follows neither the chip's process corner nor its temperature
ctesterl LPO 0 2p
vlpo LPO lpo_load 0
rtesterl lpo_load 0 1k
vbpo BPO bpo_load 0
xrbpo bpo_load 0 0 rppd w=1u l=38.3u m=1 b=0
