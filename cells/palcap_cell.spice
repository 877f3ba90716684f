* palcap_cell
.subckt palcap_cell BL BLB WL VDD VSS

* pull-ups
* 0.42/0.45 restores only about 25 uA at tt, so the plates and not this
* device set the critical charge
xpu1 q qb VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.45 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpu2 qb q VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.45 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* pull-downs
* twice the access device's strength, cell ratio 2
xpd1 q qb VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.4 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xpd2 qb q VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.4 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* access devices
* 0.4 um channels hold the read current near 80 uA at tt and cut mismatch
xpg1 BL WL q VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpg2 BLB WL qb VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* MIM plates across q and qb
* each bottom plate sits on its own node and its top plate is strapped to the other
xc1 qb q sky130_fd_pr__cap_mim_m3_1 w=2.26 l=1.27
xc2 q qb sky130_fd_pr__cap_mim_m3_1 w=2.26 l=1.27
.ends palcap_cell
