* Inspilo top level

.subckt inspilo VDD VSS IIN LPO BPO IREF D0 D1 D2 D3 D4

* core: node A holds x1, z1- and z2-, node B (IIN) holds x2 and z1+
xcore VDD VSS vmid nodea IIN IIN nodea lpin bpin nodea iset vcasc exccii

* trim DAC and output pedestals (6 uA on LPO, 4 uA on BPO)
xdac VDD VSS IREF D0 D1 D2 D3 D4 iset lpin bpin tdac

* filter capacitors: C1 on node A, C2 on node B
xcap nodea IIN VSS cfilt

* y mid-rail, and the follower cascode gate from its upper tap
xmid VDD VSS vmid vcasc vmid

* output stages
xlpo VDD VSS lpin LPO iout
xbpo VDD VSS bpin BPO iout

* estimated wire loads to VSS
cw_nodea nodea VSS 120f
cw_iin IIN VSS 250f
cw_vmid vmid VSS 150f
cw_iset iset VSS 60f
cw_lpin lpin VSS 60f
cw_bpin bpin VSS 60f
cw_lpo LPO VSS 150f
cw_bpo BPO VSS 150f
cw_iref IREF VSS 100f

.ends inspilo
